angle_range converter, seven frames on transistors with the control co-simulated
.include $ROOT/spice/angle_range.spice
.include $ROOT/benches/sources.inc
.include $ROOT/build/clock_230.inc
.model sar_control d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar_logic.vvp"]

* FRAME TIMING
* Reset releases at 2 T, the reset synchroniser takes two edges, so cycle 0 of
* frame 0 starts at 4.5 T. Inputs and range change at cycle 25 of the frame
* before, after its sample and well ahead of the next.
.param T = {1/32768}
.param tf0 = {4.5*T}
.param tchg1 = {tf0 + 25*T}
.param tchg2 = {tf0 + 57*T}
.param tchg3 = {tf0 + 89*T}
.param tchg4 = {tf0 + 121*T}
.param tchg5 = {tf0 + 153*T}
.param tchg6 = {tf0 + 185*T}
.param tedge = 1u

* LEVELS
* Each input in range sits at the centre of a code. Codes 1021 and 2 in both
* ranges put one DAC side mostly on refp and the other on refn, where the
* comparator's kickback returns through unequal resistance. Frames 0 and 5 lie
* beyond full scale with the common mode at vcm and must clip, and the frames
* after them must be right. The common mode sits at both edges of its window in
* each range, and the range changes between frames 3 and 4.
.param lsbw = {2*(vrefp_wide - vrefn_wide)/1024}
.param lsbn = {2*(vrefp_narrow - vrefn_narrow)/1024}
.param vd0 = 0.6
.param vd1 = {(300 - 511.5)*lsbw}
.param vd2 = {(1021 - 511.5)*lsbw}
.param vd3 = {(2 - 511.5)*lsbw}
.param vd4 = {(1021 - 511.5)*lsbn}
.param vd5 = -0.15
.param vd6 = {(2 - 511.5)*lsbn}
.param cm0 = {vcm}
.param cm1 = {vcm + 0.1}
.param cm2 = {vcm - 0.1}
.param cm3 = {vcm + 0.1}
.param cm4 = {vcm + 0.1}
.param cm5 = {vcm}
.param cm6 = {vcm - 0.1}

* INPUTS
Vinp vinp_src 0 PWL(0 {cm0+vd0/2} {tchg1} {cm0+vd0/2} {tchg1+tedge} {cm1+vd1/2}
+ {tchg2} {cm1+vd1/2} {tchg2+tedge} {cm2+vd2/2} {tchg3} {cm2+vd2/2} {tchg3+tedge} {cm3+vd3/2}
+ {tchg4} {cm3+vd3/2} {tchg4+tedge} {cm4+vd4/2} {tchg5} {cm4+vd4/2} {tchg5+tedge} {cm5+vd5/2}
+ {tchg6} {cm5+vd5/2} {tchg6+tedge} {cm6+vd6/2})
Vinn vinn_src 0 PWL(0 {cm0-vd0/2} {tchg1} {cm0-vd0/2} {tchg1+tedge} {cm1-vd1/2}
+ {tchg2} {cm1-vd1/2} {tchg2+tedge} {cm2-vd2/2} {tchg3} {cm2-vd2/2} {tchg3+tedge} {cm3-vd3/2}
+ {tchg4} {cm3-vd3/2} {tchg4+tedge} {cm4-vd4/2} {tchg5} {cm4-vd4/2} {tchg5+tedge} {cm5-vd5/2}
+ {tchg6} {cm5-vd5/2} {tchg6+tedge} {cm6-vd6/2})

* RESET AND RANGE
Vrst rst_src 0 PWL(0 0 {2*T} 0 {2*T+5n} {vdd})
Vnarrow narrow_src 0 PWL(0 0 {tchg4} 0 {tchg4+5n} {vdd})
Vauto auto_src 0 0
Vrelease_sel1 release_sel1_src 0 0
Vrelease_sel0 release_sel0_src 0 0

.control
* Reltol 5e-4 over the configuration's options. At 1e-3 the converter deck's
* narrow 1021 frame gave 1022 at ff_hot (tolerance study, whole-frame decks).
* KLU takes less CPU than SPARSE on this deck.
option klu reltol=5e-4
save v(eoc) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(dout_narrow) v(xdut.smp_top) v(vinp_src) v(vinn_src) v(narrow_src)
+ v(auto_src) v(release_sel1_src) v(release_sel0_src)
+ v(vdd) i(vvdd) v(refp_wide_src) i(vrefp_wide) v(refn_wide_src) i(vrefn_wide)
+ v(refp_narrow_src) i(vrefp_narrow) v(refn_narrow_src) i(vrefn_narrow) v(vcm_src) i(vvcm)
* 229 cycles: start-up and seven frames, steps of up to 5 us between edges
tran 0.1u 6.9885e-3 0 5u
set wr_singlescale
set wr_vecnames
wrdata converter.dat v(eoc) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(dout_narrow) v(xdut.smp_top) v(vinp_src) v(vinn_src) v(narrow_src)
+ v(auto_src) v(release_sel1_src) v(release_sel0_src)
+ v(vdd) i(vvdd) v(refp_wide_src) i(vrefp_wide) v(refn_wide_src) i(vrefn_wide)
+ v(refp_narrow_src) i(vrefp_narrow) v(refn_narrow_src) i(vrefn_narrow) v(vcm_src) i(vvcm)
rusage time
.endc
.end
