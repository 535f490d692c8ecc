angle_range conversion, top plates of one wide frame with the control co-simulated
.include $ROOT/spice/angle_range.spice
.include $ROOT/benches/sources.inc
.include $ROOT/build/clock_37.inc
.model sar_control d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar_logic.vvp"]

* TIMING
* Cycle 0 of the first frame starts at 4.5 T, smp_top falls at 24 T and eoc
* rises at 35.5 T.
.param T = {1/32768}

* LEVEL
* The centre of code 682 (1010101010) makes every decision change its sign.
.param lsbw = {2*(vrefp_wide - vrefn_wide)/1024}
.param vd = {(682 - 511.5)*lsbw}
Vinp vinp_src 0 {vcm + vd/2}
Vinn vinn_src 0 {vcm - vd/2}

* RESET AND RANGE
Vrst rst_src 0 PWL(0 0 {2*T} 0 {2*T+5n} {vdd})
Vnarrow narrow_src 0 0
Vauto auto_src 0 0
Vrelease_sel1 release_sel1_src 0 0
Vrelease_sel0 release_sel0_src 0 0

.control
* Reltol 5e-4 over the configuration's options. At 1e-3 the converter deck's
* narrow 1021 frame gave 1022 at ff_hot (tolerance study, whole-frame decks).
* KLU takes less CPU than SPARSE on this deck.
option klu reltol=5e-4
save v(xdut.xfront.top_p) v(xdut.xfront.top_n) v(xdut.clkc) v(xdut.cmp) v(xdut.smp_top) v(eoc)
+ v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
* 36.5 cycles: start-up and one frame, steps of up to 5 us between edges
tran 0.1u 1.1139e-3 0 5u
set wr_singlescale
set wr_vecnames
wrdata conversion.dat v(xdut.xfront.top_p) v(xdut.xfront.top_n) v(xdut.clkc) v(xdut.cmp) v(xdut.smp_top) v(eoc)
+ v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)

* CODE
* Read 0.8 cycles after eoc rises, while dout holds the frame's code
let half = @vvdd[dc]/2
let code = 0
let weight = 512
foreach bit 9 8 7 6 5 4 3 2 1 0
  meas tran level_$bit find v(dout$bit) at=1.1078e-3
  let code = code + weight*(level_$bit gt half)
  let weight = weight/2
end
echo "code = $&code"
rusage time
.endc
.end
