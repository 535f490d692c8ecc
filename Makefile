PYTHON ?= python3
CONFIG := signoff/angle_range.toml
SC_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SC_HD_VERILOG := $(SC_HD)/verilog/primitives.v $(SC_HD)/verilog/sky130_fd_sc_hd.v
export TMPDIR := /tmp

.PHONY: all synth clocks cdac tables decks converter offset crossings rtl-test rtl-test-raw test signoff check clean

all: synth clocks

# SAR LOGIC
build/sar_logic.json build/sar_logic_gates.v &: rtl/sar_logic.sv rtl/synth.tcl
	mkdir -p build
	yosys -q -l build/sar_logic_yosys.log -c rtl/synth.tcl

LOGIC_SPICE := build/sar_logic_cells.spice build/sar_logic_cosim.spice build/sar_logic_loads.spice

$(LOGIC_SPICE) &: build/sar_logic.json scripts/synth_spice.py
	$(PYTHON) scripts/synth_spice.py --json build/sar_logic.json --out build/sar_logic_cells.spice \
	  --cosim build/sar_logic_cosim.spice --loads build/sar_logic_loads.spice

# The shim steps Icarus in units of the design's timescale, so the gate
# netlist is compiled behind a timescale of its own.
build/sar_logic.vvp: build/sar_logic_gates.v
	printf '`timescale 1ns/1ps\n' > build/timescale.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s sar_logic -o $@ \
	  build/timescale.v $(SC_HD_VERILOG) build/sar_logic_gates.v

synth: $(LOGIC_SPICE) build/sar_logic.vvp

# GENERATED SOURCES
cdac:
	$(PYTHON) spice/cdac.py

tables:
	$(PYTHON) design/gmid.py

decks:
	$(PYTHON) benches/droop_deck.py

# BENCH CLOCKS
build/clock_%.inc: benches/clock.py
	mkdir -p build
	$(PYTHON) benches/clock.py $* $@

clocks: build/clock_37.inc build/clock_134.inc

# RUNS
converter: synth clocks
	signoff sim $(CONFIG) converter --corner tt

offset: synth clocks
	signoff sim $(CONFIG) offset --corner tt

# Block benches at the crossings of supply, temperature and passives that the
# sign-off corners leave out, two runs at a time
crossings:
	$(PYTHON) scripts/crossings.py

# The raw runs print the logic bench's figures for signoff. The checked runs
# fail the build on any failure or unknown output.
rtl-test-raw: build/sar_logic_gates.v
	mkdir -p build
	iverilog -g2012 -o build/sar_logic_tb.vvp tb/sar_logic_tb.sv rtl/sar_logic.sv
	vvp -n build/sar_logic_tb.vvp
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o build/sar_logic_gate_tb.vvp \
	  tb/sar_logic_tb.sv $(SC_HD_VERILOG) build/sar_logic_gates.v
	vvp -n build/sar_logic_gate_tb.vvp

rtl-test: build/sar_logic_gates.v
	$(MAKE) -s rtl-test-raw | tee build/logic_tests.log
	test "$$(grep -c -E '^(failures|unknown_outputs) = 0$$' build/logic_tests.log)" = 4

test: rtl-test
	$(PYTHON) -m pytest -q tests

signoff: synth clocks
	signoff run $(CONFIG)

check: test signoff

clean:
	rm -rf build
