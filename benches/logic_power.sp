angle_range SAR logic on kit cells, one wide frame for its power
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
Rcmp cmp_src cmp 1k

* CLOCK BUFFER
xclkbuf clk 0 0 vlogic vlogic clk_buf sky130_fd_sc_hd__clkbuf_2

* LOGIC
xlogic clk_buf rst_n narrow cmp smp smp_top conv
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ clkc narrow_q dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc dout_narrow
+ vlogic 0 sar_logic_cells

* BOUNDARY CELLS
xb_smp smp 0 0 vbound vbound b_smp sky130_fd_sc_hd__buf_2
xb_smp_top smp_top 0 0 vbound vbound b_smp_top sky130_fd_sc_hd__buf_2
xb_conv conv 0 0 vbound vbound b_conv sky130_fd_sc_hd__buf_2
xb_dp9 dp9 0 0 vbound vbound b_dp9 sky130_fd_sc_hd__buf_2
xb_dp8 dp8 0 0 vbound vbound b_dp8 sky130_fd_sc_hd__buf_2
xb_dp7 dp7 0 0 vbound vbound b_dp7 sky130_fd_sc_hd__buf_2
xb_dp6 dp6 0 0 vbound vbound b_dp6 sky130_fd_sc_hd__buf_2
xb_dp5 dp5 0 0 vbound vbound b_dp5 sky130_fd_sc_hd__buf_2
xb_dp4 dp4 0 0 vbound vbound b_dp4 sky130_fd_sc_hd__buf_2
xb_dp3 dp3 0 0 vbound vbound b_dp3 sky130_fd_sc_hd__buf_2
xb_dp2 dp2 0 0 vbound vbound b_dp2 sky130_fd_sc_hd__buf_2
xb_dp1 dp1 0 0 vbound vbound b_dp1 sky130_fd_sc_hd__buf_2
xb_dp0 dp0 0 0 vbound vbound b_dp0 sky130_fd_sc_hd__buf_2
xb_dn9 dn9 0 0 vbound vbound b_dn9 sky130_fd_sc_hd__buf_2
xb_dn8 dn8 0 0 vbound vbound b_dn8 sky130_fd_sc_hd__buf_2
xb_dn7 dn7 0 0 vbound vbound b_dn7 sky130_fd_sc_hd__buf_2
xb_dn6 dn6 0 0 vbound vbound b_dn6 sky130_fd_sc_hd__buf_2
xb_dn5 dn5 0 0 vbound vbound b_dn5 sky130_fd_sc_hd__buf_2
xb_dn4 dn4 0 0 vbound vbound b_dn4 sky130_fd_sc_hd__buf_2
xb_dn3 dn3 0 0 vbound vbound b_dn3 sky130_fd_sc_hd__buf_2
xb_dn2 dn2 0 0 vbound vbound b_dn2 sky130_fd_sc_hd__buf_2
xb_dn1 dn1 0 0 vbound vbound b_dn1 sky130_fd_sc_hd__buf_2
xb_dn0 dn0 0 0 vbound vbound b_dn0 sky130_fd_sc_hd__buf_2
xb_clkc clkc 0 0 vbound vbound b_clkc sky130_fd_sc_hd__buf_2
xb_narrow_q narrow_q 0 0 vbound vbound b_narrow_q sky130_fd_sc_hd__buf_2
xb_dout9 dout9 0 0 vbound vbound b_dout9 sky130_fd_sc_hd__buf_2
xb_dout8 dout8 0 0 vbound vbound b_dout8 sky130_fd_sc_hd__buf_2
xb_dout7 dout7 0 0 vbound vbound b_dout7 sky130_fd_sc_hd__buf_2
xb_dout6 dout6 0 0 vbound vbound b_dout6 sky130_fd_sc_hd__buf_2
xb_dout5 dout5 0 0 vbound vbound b_dout5 sky130_fd_sc_hd__buf_2
xb_dout4 dout4 0 0 vbound vbound b_dout4 sky130_fd_sc_hd__buf_2
xb_dout3 dout3 0 0 vbound vbound b_dout3 sky130_fd_sc_hd__buf_2
xb_dout2 dout2 0 0 vbound vbound b_dout2 sky130_fd_sc_hd__buf_2
xb_dout1 dout1 0 0 vbound vbound b_dout1 sky130_fd_sc_hd__buf_2
xb_dout0 dout0 0 0 vbound vbound b_dout0 sky130_fd_sc_hd__buf_2
xb_eoc eoc 0 0 vbound vbound b_eoc sky130_fd_sc_hd__buf_2
xb_dout_narrow dout_narrow 0 0 vbound vbound b_dout_narrow sky130_fd_sc_hd__buf_2

.control
* The kit flip-flops need gear and trtol 1 (failure note on the logic in
* transient), which this deck alone sets.
option method=gear reltol=1e-4 trtol=1 abstol=1e-13 vntol=1e-7 chgtol=1e-15 klu
save v(vlogic) i(vlogic) v(clk) v(cmp_src) v(smp) v(smp_top) v(conv) v(clkc) v(eoc) v(dout_narrow)
+ v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
* 36.6 cycles: reset and one frame
tran 0.1u 1.1169e-3 0 1u
set wr_singlescale
set wr_vecnames
wrdata logic_power.dat v(vlogic) i(vlogic) v(clk) v(cmp_src) v(smp) v(smp_top) v(conv) v(clkc) v(eoc) v(dout_narrow)
+ v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
rusage totcputime
.endc
.end
