angle_range converter, four frames on transistors
.include $ROOT/spice/angle_range.spice

* FRAME TIMING
* Reset releases at 2 T, the reset synchroniser takes two edges, so cycle 0 of
* frame 0 starts at 4.5 T. Inputs and range change at cycle 25 of the frame
* before, after its sample and well ahead of the next.
.param T = {1/32768}
.param tf0 = {4.5*T}
.param tchg1 = {tf0 + 25*T}
.param tchg2 = {tf0 + 57*T}
.param tchg3 = {tf0 + 89*T}
.param tedge = 1u

* LEVELS
* Each input sits at the centre of a code: wide codes 812 and 300, narrow 700 and 350,
* with the common mode at both edges of its window in each range.
.param lsbw = {2*(vrefp_wide - vrefn_wide)/1024}
.param lsbn = {2*(vrefp_narrow - vrefn_narrow)/1024}
.param vd0 = {(812 - 511.5)*lsbw}
.param vd1 = {(300 - 511.5)*lsbw}
.param vd2 = {(700 - 511.5)*lsbn}
.param vd3 = {(350 - 511.5)*lsbn}
.param cm0 = {vcm - 0.1}
.param cm1 = {vcm + 0.1}
.param cm2 = {vcm + 0.1}
.param cm3 = {vcm - 0.1}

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

* INPUTS
Vinp vinp_src 0 PWL(0 {cm0+vd0/2} {tchg1} {cm0+vd0/2} {tchg1+tedge} {cm1+vd1/2}
+ {tchg2} {cm1+vd1/2} {tchg2+tedge} {cm2+vd2/2} {tchg3} {cm2+vd2/2} {tchg3+tedge} {cm3+vd3/2})
Vinn vinn_src 0 PWL(0 {cm0-vd0/2} {tchg1} {cm0-vd0/2} {tchg1+tedge} {cm1-vd1/2}
+ {tchg2} {cm1-vd1/2} {tchg2+tedge} {cm2-vd2/2} {tchg3} {cm2-vd2/2} {tchg3+tedge} {cm3-vd3/2})
Rinp vinp_src vinp 1k
Rinn vinn_src vinn 1k

* CLOCK, RESET AND RANGE
.include $ROOT/benches/clock_134.inc
Vrst rst_src 0 PWL(0 0 {2*T} 0 {2*T+5n} {vdd})
Vnarrow narrow_src 0 PWL(0 0 {tchg2} 0 {tchg2+5n} {vdd})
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
+ v(vdd) i(vvdd) v(refp_wide_src) i(vrefp_wide) v(refn_wide_src) i(vrefn_wide)
+ v(refp_narrow_src) i(vrefp_narrow) v(refn_narrow_src) i(vrefn_narrow) v(vcm_src) i(vvcm)
+ v(xdut.xfront.top_p) v(xdut.xfront.top_n) v(xdut.clkc) v(xdut.cmp)
* 133 cycles: start-up and four frames
tran 0.1u 4.0588e-3 0 1u
set wr_singlescale
set wr_vecnames
wrdata converter.dat v(eoc) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(dout_narrow) v(xdut.smp_top) v(vinp_src) v(vinn_src) v(narrow_src)
+ v(vdd) i(vvdd) v(refp_wide_src) i(vrefp_wide) v(refn_wide_src) i(vrefn_wide)
+ v(refp_narrow_src) i(vrefp_narrow) v(refn_narrow_src) i(vrefn_narrow) v(vcm_src) i(vvcm)
rusage totcputime
.endc
.end
