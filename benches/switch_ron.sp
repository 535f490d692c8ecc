switch on-resistance against pass voltage

* SUPPLY AND PASS VOLTAGE
vdd vdd 0 {vdd}
vpass pass 0 {vcm}
vmid mid 0 {vcm}

* BIT SWITCH, INPUT PATH
* Each path has 10 mV across it, and the drop is read across the switch pins, so
* the 1 kOhm source resistors do not count.
rbi_vin pass bi_vin 1k
rbi_refp mid bi_refp 1k
rbi_refn mid bi_refn 1k
rbi_smp vdd bi_smp 1k
rbi_conv 0 bi_conv 1k
rbi_d 0 bi_d 1k
vbi_hi bi_src pass 10m
rbi_bot bi_src bi_bot 1k
xbi bi_bot bi_vin bi_refp bi_refn bi_smp bi_conv bi_d vdd 0 bit_switch

* BIT SWITCH, REFP PATH
rbp_vin mid bp_vin 1k
rbp_refp pass bp_refp 1k
rbp_refn mid bp_refn 1k
rbp_smp 0 bp_smp 1k
rbp_conv vdd bp_conv 1k
rbp_d vdd bp_d 1k
vbp_hi bp_src pass 10m
rbp_bot bp_src bp_bot 1k
xbp bp_bot bp_vin bp_refp bp_refn bp_smp bp_conv bp_d vdd 0 bit_switch

* BIT SWITCH, REFN PATH
rbn_vin mid bn_vin 1k
rbn_refp mid bn_refp 1k
rbn_refn pass bn_refn 1k
rbn_smp 0 bn_smp 1k
rbn_conv vdd bn_conv 1k
rbn_d 0 bn_d 1k
vbn_hi bn_src pass 10m
rbn_bot bn_src bn_bot 1k
xbn bn_bot bn_vin bn_refp bn_refn bn_smp bn_conv bn_d vdd 0 bit_switch

* RANGE SELECTOR, WIDE PAIR
rsw_pw pass sw_pw 1k
rsw_nw pass sw_nw 1k
rsw_pn mid sw_pn 1k
rsw_nn mid sw_nn 1k
rsw_narrow 0 sw_narrow 1k
vsw_p_hi sw_p_src pass 10m
vsw_n_hi sw_n_src pass 10m
rsw_p sw_p_src sw_p 1k
rsw_n sw_n_src sw_n 1k
xsw sw_p sw_n sw_pw sw_nw sw_pn sw_nn sw_narrow vdd 0 range_select

* RANGE SELECTOR, NARROW PAIR
rsn_pw mid sn_pw 1k
rsn_nw mid sn_nw 1k
rsn_pn pass sn_pn 1k
rsn_nn pass sn_nn 1k
rsn_narrow vdd sn_narrow 1k
vsn_p_hi sn_p_src pass 10m
vsn_n_hi sn_n_src pass 10m
rsn_p sn_p_src sn_p 1k
rsn_n sn_n_src sn_n 1k
xsn sn_p sn_n sn_pw sn_nw sn_pn sn_nn sn_narrow vdd 0 range_select

* TOP-PLATE SWITCH, SWEPT AND AT VCM
rtp_vcm pass tp_vcm 1k
rtp_smp vdd tp_smp 1k
vtp_hi tp_src pass 10m
rtp_top tp_src tp_top 1k
xtp tp_top tp_vcm tp_smp vdd 0 topplate_switch
rtv_vcm mid tv_vcm 1k
rtv_smp vdd tv_smp 1k
vtv_hi tv_src mid 10m
rtv_top tv_src tv_top 1k
xtv tv_top tv_vcm tv_smp vdd 0 topplate_switch

.control
set num_threads=1
dc vpass 0.6 1.2 0.005

* PATHS
let bit_vin = (v(bi_bot) - v(bi_vin)) / -i(vbi_hi) / 1e3
let bit_refp = (v(bp_bot) - v(bp_refp)) / -i(vbp_hi) / 1e3
let bit_refn = (v(bn_bot) - v(bn_refn)) / -i(vbn_hi) / 1e3
let sel_refp_wide = (v(sw_p) - v(sw_pw)) / -i(vsw_p_hi) / 1e3
let sel_refn_wide = (v(sw_n) - v(sw_nw)) / -i(vsw_n_hi) / 1e3
let sel_refp_narrow = (v(sn_p) - v(sn_pn)) / -i(vsn_p_hi) / 1e3
let sel_refn_narrow = (v(sn_n) - v(sn_nn)) / -i(vsn_n_hi) / 1e3
let top = (v(tp_top) - v(tp_vcm)) / -i(vtp_hi) / 1e3
let top_vcm = (v(tv_top) - v(tv_vcm)) / -i(vtv_hi) / 1e3

* WORST OVER THE SWEEP
let ron_bit_vin_kohm = vecmax(bit_vin)
let ron_bit_refp_kohm = vecmax(bit_refp)
let ron_bit_refn_kohm = vecmax(bit_refn)
let ron_sel_refp_wide_kohm = vecmax(sel_refp_wide)
let ron_sel_refn_wide_kohm = vecmax(sel_refn_wide)
let ron_sel_refp_narrow_kohm = vecmax(sel_refp_narrow)
let ron_sel_refn_narrow_kohm = vecmax(sel_refn_narrow)
let ron_top_kohm = top_vcm[0]

* The top-plate switch passes vcm alone and has an NMOS only at the top plate,
* so it is judged at vcm and stays out of the worst case.
let ron_max_kohm = vecmax(bit_vin)
foreach path bit_refp bit_refn sel_refp_wide sel_refn_wide sel_refp_narrow sel_refn_narrow
  if vecmax($path) > ron_max_kohm
    let ron_max_kohm = vecmax($path)
  end
end

echo "ron_bit_vin_kohm = $&ron_bit_vin_kohm"
echo "ron_bit_refp_kohm = $&ron_bit_refp_kohm"
echo "ron_bit_refn_kohm = $&ron_bit_refn_kohm"
echo "ron_sel_refp_wide_kohm = $&ron_sel_refp_wide_kohm"
echo "ron_sel_refn_wide_kohm = $&ron_sel_refn_wide_kohm"
echo "ron_sel_refp_narrow_kohm = $&ron_sel_refp_narrow_kohm"
echo "ron_sel_refn_narrow_kohm = $&ron_sel_refn_narrow_kohm"
echo "ron_top_kohm = $&ron_top_kohm"
echo "ron_max_kohm = $&ron_max_kohm"

* TABLE
echo "pass_v bit_vin bit_refp bit_refn sel_refp_w sel_refn_w sel_refp_n sel_refn_n top (kOhm)"
let idx = 0
while idx < length(v(pass))
  let row_pass = v(pass)[idx]
  let row_bit_vin = bit_vin[idx]
  let row_bit_refp = bit_refp[idx]
  let row_bit_refn = bit_refn[idx]
  let row_sel_pw = sel_refp_wide[idx]
  let row_sel_nw = sel_refn_wide[idx]
  let row_sel_pn = sel_refp_narrow[idx]
  let row_sel_nn = sel_refn_narrow[idx]
  let row_top = top[idx]
  echo "$&row_pass $&row_bit_vin $&row_bit_refp $&row_bit_refn $&row_sel_pw $&row_sel_nw $&row_sel_pn $&row_sel_nn $&row_top"
  let idx = idx + 10
end
.endc
.end
