front-end blocks, supply leakage in each static state

* Every block has its own supply source, so each figure is the current that the
* block draws from vdd. The controls come from kit buffers on a separate supply,
* as the logic's boundary cells drive them on the chip, and their current is not
* counted. The default gmin puts 1 pS across every junction, which reads as
* tens of pA at tt, so it is lowered as in the top-plate leakage deck.
.options abstol=1e-16 gmin=1e-15

* LOGIC SUPPLY AND CONTROL LEVELS
vlogic vlogic 0 {vdd}
vhi hi_src 0 {vdd}
vlo lo_src 0 0
xbhi hi_src 0 0 vlogic vlogic hi sky130_fd_sc_hd__buf_2
xblo lo_src 0 0 vlogic vlogic lo sky130_fd_sc_hd__buf_2

* REFERENCES, INPUT AND COMMON MODE
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 1k
vvin vin_src 0 {vcm}
rvin vin_src vin 1k
vrpw rpw_src 0 {vrefp_wide}
vrnw rnw_src 0 {vrefn_wide}
vrpn rpn_src 0 {vrefp_narrow}
vrnn rnn_src 0 {vrefn_narrow}
rrpw rpw_src refp_wide 1k
rrnw rnw_src refn_wide 1k
rrpn rpn_src refp_narrow 1k
rrnn rnn_src refn_narrow 1k

* BIT SWITCH STATES
* Each bottom plate has a DAC load. The floating plate of the off state is held
* at vcm through 1 kOhm, as a sampled plate near mid-scale.
vbit_sample vbit_sample 0 {vdd}
xbit_sample bot_sample vin refp_wide refn_wide hi lo lo vbit_sample 0 bit_switch
cbot_sample bot_sample 0 1p
vbit_hold_d0 vbit_hold_d0 0 {vdd}
xbit_hold_d0 bot_hold_d0 vin refp_wide refn_wide lo hi lo vbit_hold_d0 0 bit_switch
cbot_hold_d0 bot_hold_d0 0 1p
vbit_hold_d1 vbit_hold_d1 0 {vdd}
xbit_hold_d1 bot_hold_d1 vin refp_wide refn_wide lo hi hi vbit_hold_d1 0 bit_switch
cbot_hold_d1 bot_hold_d1 0 1p
vbit_off vbit_off 0 {vdd}
xbit_off bot_off vin refp_wide refn_wide lo lo lo vbit_off 0 bit_switch
rbot_off vin_src bot_off 1k

* RANGE SELECTOR STATES
vrange_wide vrange_wide 0 {vdd}
xrange_wide rw_p rw_n refp_wide refn_wide refp_narrow refn_narrow lo vrange_wide 0 range_select
crw_p rw_p 0 1p
crw_n rw_n 0 1p
vrange_narrow vrange_narrow 0 {vdd}
xrange_narrow rn_p rn_n refp_wide refn_wide refp_narrow refn_narrow hi vrange_narrow 0 range_select
crn_p rn_p 0 1p
crn_n rn_n 0 1p

* TOP-PLATE SWITCH STATES
* The top plate sits at vcm through 1 kOhm in both states.
vtop_on vtop_on 0 {vdd}
xtop_on top_on vcm hi vtop_on 0 topplate_switch
rtop_on vcm_src top_on 1k
vtop_off vtop_off 0 {vdd}
xtop_off top_off vcm lo vtop_off 0 topplate_switch
rtop_off vcm_src top_off 1k

* COMPARATOR IN RESET
* clkc stays low and the SR latch starts set. After a decision the comparator
* draws a current that decays over the half cycle as its tail node settles,
* and that charge belongs to the decision, not to leakage.
vck ck_src 0 0
xbck ck_src 0 0 vlogic vlogic clkc sky130_fd_sc_hd__buf_2
rcp vin_src cmp_inp 1k
rcn vin_src cmp_inn 1k
ccp cmp_inp 0 20p
ccn cmp_inn 0 20p
vcmp_reset vcmp_reset 0 {vdd}
xcmp cmp_inp cmp_inn clkc cmp_q cmp_qb vcmp_reset 0 comparator
cq cmp_q 0 10f
cqb cmp_qb 0 10f
.ic v(cmp_q)={vdd} v(cmp_qb)=0

.control
set num_threads=1
save i(vbit_sample) i(vbit_hold_d0) i(vbit_hold_d1) i(vbit_off) i(vrange_wide) i(vrange_narrow)
+ i(vtop_on) i(vtop_off) i(vcmp_reset) v(cmp_q) v(cmp_qb)
tran 0.1u 10u 5u
linearize

* CURRENT OF EACH BLOCK
* Mean over the last 5 us on a uniform grid
foreach state bit_sample bit_hold_d0 bit_hold_d1 bit_off range_wide range_narrow top_on top_off cmp_reset
  let leak_$state = -mean(i(v$state)) * 1e9
  let value = leak_$state
  echo "leak_{$state}_na = $&value"
end

* FRONT END IN CONVERSION
* The p side holds the trial code and the n side its complement, so 11 bit
* switches hold d = 1 and 11 hold d = 0 whatever the code. Both top-plate
* switches are off, the wide pair is selected and the comparator is in reset.
let leak_frontend_na = 11*leak_bit_hold_d1 + 11*leak_bit_hold_d0 + 2*leak_top_off + leak_range_wide + leak_cmp_reset
echo "leak_frontend_na = $&leak_frontend_na"

* LATCH STATE
* A latch left between the rails would void the comparator's figure.
let cmp_latch_split_v = v(cmp_q)[length(v(cmp_q)) - 1] - v(cmp_qb)[length(v(cmp_qb)) - 1]
echo "cmp_latch_split_v = $&cmp_latch_split_v"
.endc
.end
