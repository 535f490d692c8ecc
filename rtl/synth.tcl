yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Low-power flow cells have extra supply pins and are left out.
set dont_use {-dont_use *lpflow* -dont_use *probe*}

# READ AND MAP
read_slang rtl/sar_logic.sv
hierarchy -check -top sar_logic
synth -top sar_logic -flatten
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# REPORT AND WRITE
read_liberty -lib $liberty
check -assert
stat -liberty $liberty
write_verilog -noattr build/sar_logic_gates.v
write_json build/sar_logic.json
