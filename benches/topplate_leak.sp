top-plate switch off leakage against top-plate voltage

* Leakage is a few fA to pA here. The default abstol (1 pA) is too coarse, and the
* default gmin puts 1 pS across every junction, which reads as 1 pA/V of false
* leakage. A gmin of 1 fS leaves 1 fA/V, and lower values fail to converge at 0 C.
.options abstol=1e-16 gmin=1e-15

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 1k
cvcm vcm 0 10p
vrpw rpw_src 0 {vrefp_wide}
vrnw rnw_src 0 {vrefn_wide}
vrpn rpn_src 0 {vrefp_narrow}
vrnn rnn_src 0 {vrefn_narrow}
rrpw rpw_src refp_wide 1k
rrnw rnw_src refn_wide 1k
rrpn rpn_src refp_narrow 1k
rrnn rnn_src refn_narrow 1k
rsmp_top 0 smp_top 1k
rlow 0 low 1k

* TOP-PLATE SWITCHES
* The p side is swept and the n side mirrored about vcm, as a differential
* residue leaves them after sampling.
vtop_p top_p_src 0 {vcm}
btop_n top_n_src 0 v = {2*vcm} - v(top_p_src)
vsense_p top_p_src top_p_mid 0
vsense_n top_n_src top_n_mid 0
rtop_p top_p_mid top_p 1k
rtop_n top_n_mid top_n 1k
ctop_p top_p 0 20p
ctop_n top_n 0 20p
xtop_p top_p vcm smp_top vdd 0 topplate_switch
xtop_n top_n vcm smp_top vdd 0 topplate_switch

* BIT SWITCH, BOTTOM PLATE FLOATING
vsense_bit top_p_src bit_mid 0
rbit_bot bit_mid bit_bot 1k
xbit bit_bot vcm refp_wide refn_wide low low low vdd 0 bit_switch

* RANGE SELECTOR, WIDE PAIR SELECTED
vsense_pn rpn_src sel_pn 0
vsense_nn rnn_src sel_nn 0
xsel sel_p sel_n refp_wide refn_wide sel_pn sel_nn low vdd 0 range_select

* CHARGE INJECTION
vstep step_src 0 pulse({vdd} 0 1u 5n 5n 10u 20u)
rstep step_src step 1k
xinj inj vcm step vdd 0 topplate_switch
cinj inj 0 20p

.control
set num_threads=1
dc vtop_p 0.4 1.4 0.01

* LEAKAGE OUT OF EACH TOP PLATE
let leak_p = i(vsense_p) * 1e12
let leak_n = i(vsense_n) * 1e12
let leak_diff = leak_p - leak_n
let leak_bit = i(vsense_bit) * 1e12
let leak_max_pa = vecmax(abs(leak_p))
let leak_n_max_pa = vecmax(abs(leak_n))
if leak_n_max_pa > leak_max_pa
  let leak_max_pa = leak_n_max_pa
end
let leak_diff_max_pa = vecmax(abs(leak_diff))
let leak_bit_max_pa = vecmax(abs(leak_bit))
let leak_sel_off_pa = vecmax(abs(i(vsense_pn)) + abs(i(vsense_nn))) * 1e12
echo "leak_max_pa = $&leak_max_pa"
echo "leak_diff_max_pa = $&leak_diff_max_pa"
echo "leak_bit_max_pa = $&leak_bit_max_pa"
echo "leak_sel_off_pa = $&leak_sel_off_pa"

* TABLE
echo "vtop_p_v leak_p_pa leak_n_pa leak_diff_pa leak_bit_pa"
let idx = 0
while idx < length(v(top_p_src))
  let row_v = v(top_p_src)[idx]
  let row_p = leak_p[idx]
  let row_n = leak_n[idx]
  let row_d = leak_diff[idx]
  let row_b = leak_bit[idx]
  echo "$&row_v $&row_p $&row_n $&row_d $&row_b"
  let idx = idx + 10
end

tran 1n 3u
let inject_top_uv = (v(inj)[length(v(inj)) - 1] - v(inj)[0]) * 1e6
echo "inject_top_uv = $&inject_top_uv"
.endc
.end
