PYTHON ?= python3
CONFIG := signoff/angle_range.toml
SC_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SC_HD_VERILOG := $(SC_HD)/verilog/primitives.v $(SC_HD)/verilog/sky130_fd_sc_hd.v
export TMPDIR := /tmp

.PHONY: all synth cdac tables decks converter offset rtl-test rtl-test-raw test signoff check clean

all: synth

# SAR LOGIC
build/sar_logic.json build/sar_logic_gates.v &: rtl/sar_logic.sv rtl/synth.tcl
	mkdir -p build
	yosys -q -l build/sar_logic_yosys.log -c rtl/synth.tcl

build/sar_logic.spice: build/sar_logic.json scripts/synth_spice.py
	$(PYTHON) scripts/synth_spice.py --json build/sar_logic.json --out $@

synth: build/sar_logic.spice

# GENERATED SOURCES
cdac:
	$(PYTHON) spice/cdac.py

tables:
	$(PYTHON) design/gmid.py

decks:
	$(PYTHON) benches/droop_deck.py
	$(PYTHON) benches/clock.py 134
	$(PYTHON) benches/clock.py 37

# RUNS
# The converter and offset decks stay out of the sign-off configuration until
# their CPU time fits CI, so these targets add them to a copy of it.
build/long.toml: $(CONFIG)
	mkdir -p build
	cp $(CONFIG) $@
	printf '\n[[bench]]\nname = "converter"\ndeck = "benches/converter.sp"\npost = "python3 model/measure.py converter --frames 4"\nminutes = 120\n' >> $@
	printf '\n[[bench]]\nname = "offset"\ndeck = "benches/offset.sp"\npost = "python3 model/measure.py offset"\nminutes = 60\n' >> $@

converter: synth build/long.toml
	signoff sim build/long.toml converter --corner tt

offset: synth build/long.toml
	signoff sim build/long.toml offset --corner tt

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

signoff: synth
	signoff run $(CONFIG)

check: test signoff

clean:
	rm -rf build
