angle_range offset, one narrow frame at zero input
.include $ROOT/spice/angle_range.spice
.include $ROOT/benches/sources.inc
.include $ROOT/build/clock_37.inc
.model sar_control d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar_logic.vvp"]

* TIMING
* The range pin is high from power-up, so the first frame must convert in the
* narrow range. Cycle 0 of that frame starts at 4.5 T and its eoc at 35.5 T.
.param T = {1/32768}

* ZERO INPUT, RESET AND RANGE
Vinp vinp_src 0 {vcm}
Vinn vinn_src 0 {vcm}
Vrst rst_src 0 PWL(0 0 {2*T} 0 {2*T+5n} {vdd})
Vnarrow narrow_src 0 {vdd}
Vauto auto_src 0 0
Vrelease_sel1 release_sel1_src 0 0
Vrelease_sel0 release_sel0_src 0 0

.control
* Reltol 1e-3 over the configuration's options, twice that of the other
* whole-frame decks. The samples run at tt only, where the frame kept its code
* and its residuals at ten times tighter tolerances (tolerance study, offset
* deck). KLU takes less CPU than SPARSE on this deck.
option klu reltol=1e-3
save v(eoc) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(dout_narrow) v(xdut.smp_top) v(vinp_src) v(vinn_src) v(narrow_src)
+ v(auto_src) v(release_sel1_src) v(release_sel0_src)
* 36.5 cycles: start-up and one frame, steps of up to 5 us between edges
tran 0.1u 1.1139e-3 0 5u
set wr_singlescale
set wr_vecnames
wrdata offset.dat v(eoc) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(dout_narrow) v(xdut.smp_top) v(vinp_src) v(vinn_src) v(narrow_src)
+ v(auto_src) v(release_sel1_src) v(release_sel0_src)
rusage time
.endc
.end
