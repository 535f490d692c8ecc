angle_range front end, top-plate swing per bottom-plate volt
.include $ROOT/spice/angle_range.spice
.param T = {1/32768}
.param te = 1n

* SUPPLY, REFERENCES AND COMMON MODE
Vvdd vdd 0 {vdd}
Vrefp_wide refp_wide_src 0 {vrefp_wide}
Rrefp_wide refp_wide_src refp_wide 1k
Crefp_wide refp_wide 0 10p
Vrefn_wide refn_wide_src 0 {vrefn_wide}
Rrefn_wide refn_wide_src refn_wide 1k
Crefn_wide refn_wide 0 10p
Vrefp_narrow refp_narrow_src 0 {vrefp_narrow}
Rrefp_narrow refp_narrow_src refp_narrow 1k
Crefp_narrow refp_narrow 0 10p
Vrefn_narrow refn_narrow_src 0 {vrefn_narrow}
Rrefn_narrow refn_narrow_src refn_narrow 1k
Crefn_narrow refn_narrow 0 10p
Vvcm vcm_src 0 {vcm}
Rvcm vcm_src vcm 1k
Cvcm vcm 0 10p

* INPUTS
* Both inputs sit at vcm, so each top plate moves only with its bottom plates.
Vvinp vinp_src 0 {vcm}
Rvinp vinp_src vinp 1k
Vvinn vinn_src 0 {vcm}
Rvinn vinn_src vinn 1k

* CONTROLS
* Track from 0.5 T, top plates open at 3.5 T and the input gates at 4 T. In
* cycle 5 every bit of both sides sits on refn, in cycle 6 on refp. The dummy
* units stay where they are, p on refn and n on refp. Each control enters a
* kit buf_2 on vdd, as the co-simulation wrapper's output cells do, with the
* 1 ns edges of its bridges.
Vnarrow narrow_q_in 0 0
Xnarrow narrow_q_in 0 0 vdd vdd narrow_q sky130_fd_sc_hd__buf_2
Vsmp smp_in 0 PWL(0 0 {0.5*T} 0 {0.5*T+te} {vdd} {4*T} {vdd} {4*T+te} 0)
Xsmp smp_in 0 0 vdd vdd smp sky130_fd_sc_hd__buf_2
Vsmp_top smp_top_in 0 PWL(0 0 {0.5*T} 0 {0.5*T+te} {vdd} {3.5*T} {vdd} {3.5*T+te} 0)
Xsmp_top smp_top_in 0 0 vdd vdd smp_top sky130_fd_sc_hd__buf_2
Vconv conv_in 0 PWL(0 0 {5*T} 0 {5*T+te} {vdd})
Xconv conv_in 0 0 vdd vdd conv sky130_fd_sc_hd__buf_2
Vclkc clkc_in 0 0
Xclkc clkc_in 0 0 vdd vdd clkc sky130_fd_sc_hd__buf_2
Vbits bits_in 0 PWL(0 0 {6*T} 0 {6*T+te} {vdd})
Xdp9 bits_in 0 0 vdd vdd dp9 sky130_fd_sc_hd__buf_2
Xdp8 bits_in 0 0 vdd vdd dp8 sky130_fd_sc_hd__buf_2
Xdp7 bits_in 0 0 vdd vdd dp7 sky130_fd_sc_hd__buf_2
Xdp6 bits_in 0 0 vdd vdd dp6 sky130_fd_sc_hd__buf_2
Xdp5 bits_in 0 0 vdd vdd dp5 sky130_fd_sc_hd__buf_2
Xdp4 bits_in 0 0 vdd vdd dp4 sky130_fd_sc_hd__buf_2
Xdp3 bits_in 0 0 vdd vdd dp3 sky130_fd_sc_hd__buf_2
Xdp2 bits_in 0 0 vdd vdd dp2 sky130_fd_sc_hd__buf_2
Xdp1 bits_in 0 0 vdd vdd dp1 sky130_fd_sc_hd__buf_2
Xdp0 bits_in 0 0 vdd vdd dp0 sky130_fd_sc_hd__buf_2
Xdn9 bits_in 0 0 vdd vdd dn9 sky130_fd_sc_hd__buf_2
Xdn8 bits_in 0 0 vdd vdd dn8 sky130_fd_sc_hd__buf_2
Xdn7 bits_in 0 0 vdd vdd dn7 sky130_fd_sc_hd__buf_2
Xdn6 bits_in 0 0 vdd vdd dn6 sky130_fd_sc_hd__buf_2
Xdn5 bits_in 0 0 vdd vdd dn5 sky130_fd_sc_hd__buf_2
Xdn4 bits_in 0 0 vdd vdd dn4 sky130_fd_sc_hd__buf_2
Xdn3 bits_in 0 0 vdd vdd dn3 sky130_fd_sc_hd__buf_2
Xdn2 bits_in 0 0 vdd vdd dn2 sky130_fd_sc_hd__buf_2
Xdn1 bits_in 0 0 vdd vdd dn1 sky130_fd_sc_hd__buf_2
Xdn0 bits_in 0 0 vdd vdd dn0 sky130_fd_sc_hd__buf_2

* FRONT END
xfront vdd 0 vinp vinn vcm refp_wide refn_wide refp_narrow refn_narrow narrow_q smp smp_top conv
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ clkc cmp sar_frontend
Ccmp cmp 0 5f

.control
save v(xfront.top_p) v(xfront.top_n) v(xfront.refp) v(xfront.refn)
tran 0.1u 2.13623e-4 0 1u
let t_a = 5.9/32768
let t_b = 6.9/32768
meas tran top_p_a find v(xfront.top_p) at=$&t_a
meas tran top_n_a find v(xfront.top_n) at=$&t_a
meas tran refn_a find v(xfront.refn) at=$&t_a
meas tran top_p_b find v(xfront.top_p) at=$&t_b
meas tran top_n_b find v(xfront.top_n) at=$&t_b
meas tran refp_b find v(xfront.refp) at=$&t_b
let swing_p = (top_p_b - top_p_a)/(refp_b - refn_a)
let swing_n = (top_n_b - top_n_a)/(refp_b - refn_a)
echo "swing_p = $&swing_p"
echo "swing_n = $&swing_n"
rusage time
.endc
.end
