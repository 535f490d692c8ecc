angle_range front end, top-plate swing per bottom-plate volt
.include $ROOT/spice/angle_range.spice
.param T = {1/32768}
.param te = 5n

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
* units stay where they are, p on refn and n on refp.
Vnarrow narrow_q_src 0 0
Rnarrow narrow_q_src narrow_q 1k
Vsmp smp_src 0 PWL(0 0 {0.5*T} 0 {0.5*T+te} {vdd} {4*T} {vdd} {4*T+te} 0)
Rsmp smp_src smp 1k
Vsmp_top smp_top_src 0 PWL(0 0 {0.5*T} 0 {0.5*T+te} {vdd} {3.5*T} {vdd} {3.5*T+te} 0)
Rsmp_top smp_top_src smp_top 1k
Vconv conv_src 0 PWL(0 0 {5*T} 0 {5*T+te} {vdd})
Rconv conv_src conv 1k
Vbits bits_src 0 PWL(0 0 {6*T} 0 {6*T+te} {vdd})
Rbits bits_src bits 1k
Vclkc clkc_src 0 0
Rclkc clkc_src clkc 1k

* FRONT END
xfront vdd 0 vinp vinn vcm refp_wide refn_wide refp_narrow refn_narrow narrow_q smp smp_top conv
+ bits bits bits bits bits bits bits bits bits bits bits bits bits bits bits bits bits bits bits bits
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
