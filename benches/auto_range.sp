angle_range automatic range, seven frames on transistors with the control co-simulated
.include $ROOT/spice/angle_range.spice
.include $ROOT/benches/sources.inc
.include $ROOT/build/clock_230.inc
.model sar_control d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar_logic.vvp"]

* FRAME TIMING
* Reset releases at 2 T, the reset synchroniser takes two edges, so cycle 0 of
* frame 0 starts at 4.5 T. Inputs change at cycle 25 of the frame before.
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
* The automatic mode is on from reset with the shortest release, two frames.
* Frames 0 and 1 are quiet wide codes, 540 and 470, so frame 2 is released to
* the narrow range. There the input steps to 0.2 V, beyond the narrow full
* scale, and clips at 1023, so frame 3 converts the same step in the wide
* range (code 716). The input returns to quiet wide codes 500 and 560, and
* frame 6 converts narrow code 300. Each level in range sits at the centre of
* a code of the range that the rule gives.
.param lsbw = {2*(vrefp_wide - vrefn_wide)/1024}
.param lsbn = {2*(vrefp_narrow - vrefn_narrow)/1024}
.param vd0 = {(540 - 511.5)*lsbw}
.param vd1 = {(470 - 511.5)*lsbw}
.param vd2 = {(716 - 511.5)*lsbw}
.param vd3 = {(716 - 511.5)*lsbw}
.param vd4 = {(500 - 511.5)*lsbw}
.param vd5 = {(560 - 511.5)*lsbw}
.param vd6 = {(300 - 511.5)*lsbn}

* INPUTS
Vinp vinp_src 0 PWL(0 {vcm+vd0/2} {tchg1} {vcm+vd0/2} {tchg1+tedge} {vcm+vd1/2}
+ {tchg2} {vcm+vd1/2} {tchg2+tedge} {vcm+vd2/2} {tchg3} {vcm+vd2/2} {tchg3+tedge} {vcm+vd3/2}
+ {tchg4} {vcm+vd3/2} {tchg4+tedge} {vcm+vd4/2} {tchg5} {vcm+vd4/2} {tchg5+tedge} {vcm+vd5/2}
+ {tchg6} {vcm+vd5/2} {tchg6+tedge} {vcm+vd6/2})
Vinn vinn_src 0 PWL(0 {vcm-vd0/2} {tchg1} {vcm-vd0/2} {tchg1+tedge} {vcm-vd1/2}
+ {tchg2} {vcm-vd1/2} {tchg2+tedge} {vcm-vd2/2} {tchg3} {vcm-vd2/2} {tchg3+tedge} {vcm-vd3/2}
+ {tchg4} {vcm-vd3/2} {tchg4+tedge} {vcm-vd4/2} {tchg5} {vcm-vd4/2} {tchg5+tedge} {vcm-vd5/2}
+ {tchg6} {vcm-vd5/2} {tchg6+tedge} {vcm-vd6/2})

* RESET AND MODE
* The range pin stays low, so any narrow frame comes from the rule.
Vrst rst_src 0 PWL(0 0 {2*T} 0 {2*T+5n} {vdd})
Vnarrow narrow_src 0 0
Vauto auto_src 0 {vdd}
Vrelease_sel1 release_sel1_src 0 0
Vrelease_sel0 release_sel0_src 0 0

.control
* Reltol 1e-3 over the configuration's options, as the offset deck, at tt
* only. At 2e-3 the last decision of the narrow frame turned on a residual of
* 0.12 mV (tolerance study, automatic range deck). KLU takes less CPU than
* SPARSE on this deck.
option klu reltol=1e-3
save v(eoc) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(dout_narrow) v(xdut.smp_top) v(vinp_src) v(vinn_src) v(narrow_src)
+ v(auto_src) v(release_sel1_src) v(release_sel0_src)
* 229 cycles: start-up and seven frames, steps of up to 5 us between edges
tran 0.1u 6.9885e-3 0 5u
set wr_singlescale
set wr_vecnames
wrdata auto_range.dat v(eoc) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(dout_narrow) v(xdut.smp_top) v(vinp_src) v(vinn_src) v(narrow_src)
+ v(auto_src) v(release_sel1_src) v(release_sel0_src)
rusage time
.endc
.end
