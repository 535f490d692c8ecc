angle_range SAR logic on kit cells, one wide frame for its power
.include $ROOT/build/sar_logic_loads.spice
.include $ROOT/build/clock_37.inc

* TIMING
* Reset releases at 2 T and cycle 0 of frame 0 starts at 4.5 T. The comparator
* output moves 200 ns after each falling edge of cycles 21 to 30, as the SR
* latch does, and spells the code 1010110110.
.param T = {1/32768}
.param td = 200n
.param te = 5n

* SUPPLIES
* Vlogic feeds the logic and its clock buffer. The boundary cells that the
* outputs drive run from Vbound, because the co-simulated deck counts them.
Vlogic vlogic 0 {vdd}
Vbound vbound 0 {vdd}

* INPUTS
Vrst rst_src 0 PWL(0 0 {2*T} 0 {2*T+5n} {vdd})
Vnarrow narrow_src 0 0
Vauto auto_src 0 0
Vrelease_sel1 release_sel1_src 0 0
Vrelease_sel0 release_sel0_src 0 0
Vcmp cmp_src 0 PWL(0 0
+ {26*T+td} 0 {26*T+td+te} {vdd}
+ {27*T+td} {vdd} {27*T+td+te} 0
+ {28*T+td} 0 {28*T+td+te} {vdd}
+ {29*T+td} {vdd} {29*T+td+te} 0
+ {30*T+td} 0 {30*T+td+te} {vdd}
+ {32*T+td} {vdd} {32*T+td+te} 0
+ {33*T+td} 0 {33*T+td+te} {vdd}
+ {35*T+td} {vdd} {35*T+td+te} 0)
Rclk clk_src clk 1k
Rrst rst_src rst_n 1k
Rnarrow narrow_src narrow 1k
Rauto auto_src auto_range 1k
Rrelease_sel1 release_sel1_src release_sel1 1k
Rrelease_sel0 release_sel0_src release_sel0 1k
Rcmp cmp_src cmp 1k

* CLOCK BUFFER
xclkbuf clk 0 0 vlogic vlogic clk_buf sky130_fd_sc_hd__clkbuf_2

* LOGIC
xlogic clk_buf rst_n narrow auto_range release_sel1 release_sel0 cmp smp smp_top conv
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ clkc narrow_q dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc dout_narrow
+ vlogic 0 sar_logic_cells

* BOUNDARY CELLS
xloads smp smp_top conv dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ clkc narrow_q dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc dout_narrow
+ vbound 0 sar_logic_loads

.control
* The kit flip-flops need gear and trtol 1 (failure note on the logic in
* transient), which this deck alone sets. Reltol 1e-3 keeps the frame right and
* the energy within 0.2%. At 2e-3 the frame counter of the logic with the
* automatic range selection skipped states, and with abstol, vntol and chgtol
* ten times looser the counter stuck (tolerance study, logic deck). Device
* bypass saves a quarter here and keeps the energy. The front end's decks do
* without it, because there it shifted the residuals (tolerance study, device
* bypass).
option method=gear reltol=1e-3 trtol=1 abstol=1e-13 vntol=1e-7 chgtol=1e-15 klu bypass=1
save v(vlogic) i(vlogic) v(clk) v(cmp_src) v(smp) v(smp_top) v(conv) v(clkc) v(eoc) v(dout_narrow)
+ v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
* 36.6 cycles: reset and one frame, steps of up to 5 us between edges
tran 0.1u 1.1169e-3 0 5u
set wr_singlescale
set wr_vecnames
wrdata logic_power.dat v(vlogic) i(vlogic) v(clk) v(cmp_src) v(smp) v(smp_top) v(conv) v(clkc) v(eoc) v(dout_narrow)
+ v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
rusage time
.endc
.end
