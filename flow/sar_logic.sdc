# CLOCK
set period 30517.578
create_clock -name clk -period $period [get_ports clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# BOUNDARY
set data_outputs [get_ports {smp smp_top conv dp[*] dn[*] narrow_q dout[*] eoc dout_narrow}]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {rst_n narrow auto_range release_sel[*] cmp}]
set_load 0.0118 [all_outputs] ;# 10 fF and a kit buf_2 input

# INPUTS
# The comparator's q moves 0.1 to 0.6 us after clk falls, when clkc rises.
set_input_delay 600 -clock clk -clock_fall -max [get_ports cmp]
set_input_delay 100 -clock clk -clock_fall -min [get_ports cmp]

# rst_n, narrow, auto_range and release_sel can change at any point of the
# cycle and each enters a two-stage synchroniser. Half a period bounds the pin
# path to the first stage. A hold check has no meaning for such a pin, so it
# is false.
set async_inputs [get_ports {rst_n narrow auto_range release_sel[*]}]
set_input_delay [expr {$period / 2}] -clock clk -max $async_inputs
set_input_delay 0 -clock clk -min $async_inputs
set_false_path -hold -from $async_inputs

# OUTPUTS
# Every output except clkc reaches the switch drivers or the chip's controller.
# It must settle 7 us before the next falling edge, when the comparator
# decides, which leaves the DAC its settling time to 0.1 LSB at ss_cold.
set_output_delay 7000 -clock clk -clock_fall -max $data_outputs
set_output_delay 0 -clock clk -clock_fall -min $data_outputs

# COMPARATOR CLOCK GATE
# clkc = ~clk & dec_en leaves the block for the comparator. OpenSTA infers a
# gating check only where a register inside the block is clocked through the
# gate, and for a gate that passes the low phase of clk it pairs the hold check
# with the rising edge a period before the launch. The check is therefore set
# here as data checks on the gate's pins: the enable settles before clk falls
# at the gate, and changes only after clk rises there. The multicycle settings
# put setup on the falling edge after the launch and hold on the launching edge
# itself. They name the enable pin with -through, because the written SDC
# lists them ahead of the data checks, where -to would not find an endpoint.
source $::env(LOGIC_FLOW_DIR)/clock_gate.tcl
lassign [clkc_gate_pins] clock_pin enable_pin
set_data_check -fall_from $clock_pin -to $enable_pin -setup 0
set_data_check -rise_from $clock_pin -to $enable_pin -hold 0
set_multicycle_path -setup 1 -through $enable_pin
set_multicycle_path -hold -1 -through $enable_pin
