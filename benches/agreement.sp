angle_range agreement, four DC frames on transistors with the control co-simulated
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
.param tedge = 1u

* LEVELS
* Each level sits 0.3 LSB above or below a code edge, never at a code centre,
* so a model transfer shifted by half an LSB either way changes one code in
* each range. Frames 0 and 1 are wide, 2 and 3 narrow, one of each sign. The
* common mode is at vcm in one frame of each range and at an edge of its
* window in the other.
.param lsbw = {2*(vrefp_wide - vrefn_wide)/1024}
.param lsbn = {2*(vrefp_narrow - vrefn_narrow)/1024}
.param vd0 = {(858.3 - 512)*lsbw}
.param vd1 = {(141.7 - 512)*lsbw}
.param vd2 = {(900.7 - 512)*lsbn}
.param vd3 = {(173.3 - 512)*lsbn}
.param cm0 = {vcm}
.param cm1 = {vcm - 0.1}
.param cm2 = {vcm + 0.1}
.param cm3 = {vcm}

* INPUTS
Vinp vinp_src 0 PWL(0 {cm0+vd0/2} {tchg1} {cm0+vd0/2} {tchg1+tedge} {cm1+vd1/2}
+ {tchg2} {cm1+vd1/2} {tchg2+tedge} {cm2+vd2/2} {tchg3} {cm2+vd2/2} {tchg3+tedge} {cm3+vd3/2})
Vinn vinn_src 0 PWL(0 {cm0-vd0/2} {tchg1} {cm0-vd0/2} {tchg1+tedge} {cm1-vd1/2}
+ {tchg2} {cm1-vd1/2} {tchg2+tedge} {cm2-vd2/2} {tchg3} {cm2-vd2/2} {tchg3+tedge} {cm3-vd3/2})

* RESET AND RANGE
Vrst rst_src 0 PWL(0 0 {2*T} 0 {2*T+5n} {vdd})
Vnarrow narrow_src 0 PWL(0 0 {tchg2} 0 {tchg2+5n} {vdd})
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
* 133 cycles: start-up and four frames, steps of up to 5 us between edges
tran 0.1u 4.0588e-3 0 5u
set wr_singlescale
set wr_vecnames
wrdata agreement.dat v(eoc) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(dout_narrow) v(xdut.smp_top) v(vinp_src) v(vinn_src) v(narrow_src)
+ v(auto_src) v(release_sel1_src) v(release_sel0_src)
rusage time
.endc
.end
