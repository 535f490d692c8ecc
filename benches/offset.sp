angle_range offset, one narrow frame at zero input
.include $ROOT/spice/angle_range.spice

* TIMING
* The range pin is high from power-up, so the first frame must convert in the
* narrow range. Cycle 0 of that frame starts at 4.5 T and its eoc at 35.5 T.
.param T = {1/32768}

* SUPPLY AND BENCH REFERENCES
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

* ZERO INPUT
Vinp vinp_src 0 {vcm}
Vinn vinn_src 0 {vcm}
Rinp vinp_src vinp 1k
Rinn vinn_src vinn 1k

* CLOCK, RESET AND RANGE
.include $ROOT/benches/clock_37.inc
Vrst rst_src 0 PWL(0 0 {2*T} 0 {2*T+5n} {vdd})
Vnarrow narrow_src 0 {vdd}
Rclk clk_src clk 1k
Rrst rst_src rst_n 1k
Rnarrow narrow_src narrow 1k

* CONVERTER
xdut vdd 0 vinp vinn vcm refp_wide refn_wide refp_narrow refn_narrow clk rst_n narrow
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dout_narrow eoc angle_range

* OUTPUT LOADS
Cl9 dout9 0 10f
Cl8 dout8 0 10f
Cl7 dout7 0 10f
Cl6 dout6 0 10f
Cl5 dout5 0 10f
Cl4 dout4 0 10f
Cl3 dout3 0 10f
Cl2 dout2 0 10f
Cl1 dout1 0 10f
Cl0 dout0 0 10f
Cln dout_narrow 0 10f
Cle eoc 0 10f

.control
save v(eoc) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(dout_narrow) v(xdut.smp_top) v(vinp_src) v(vinn_src) v(narrow_src)
* 36.5 cycles: start-up and one frame
tran 0.1u 1.1139e-3 0 1u
set wr_singlescale
set wr_vecnames
wrdata offset.dat v(eoc) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(dout_narrow) v(xdut.smp_top) v(vinp_src) v(vinn_src) v(narrow_src)
rusage totcputime
.endc
.end
