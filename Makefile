PYTHON ?= python3
PLOT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/angle_range.toml
SC_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SC_HD_VERILOG := $(SC_HD)/verilog/primitives.v $(SC_HD)/verilog/sky130_fd_sc_hd.v
export TMPDIR := /tmp

.PHONY: all synth flow clocks cdac tables decks layout layout-plot converter auto-range offset frame-cells crossings datasheet-runs datasheet-plots rtl-test rtl-test-raw test signoff signoff-comparator signoff-cdac check clean

# Every target that runs signoff takes its prerequisites from this one list,
# because the configuration simulates the extracted comparator and arrays and
# the co-simulated control.
SIGNOFF_PREREQS := synth flow clocks layout

all: $(SIGNOFF_PREREQS)

# SAR LOGIC
build/sar_logic.json build/sar_logic_gates.v &: rtl/sar_logic.sv rtl/synth.tcl
	mkdir -p build
	yosys -q -l build/sar_logic_yosys.log -c rtl/synth.tcl

LOGIC_WRAPPERS := build/sar_logic_cosim.spice build/sar_logic_loads.spice build/sar_logic_on_cells.spice

$(LOGIC_WRAPPERS) &: scripts/synth_spice.py
	mkdir -p build
	$(PYTHON) scripts/synth_spice.py --cosim build/sar_logic_cosim.spice --loads build/sar_logic_loads.spice \
	  --on-cells build/sar_logic_on_cells.spice

# The shim steps Icarus in units of the design's timescale, so the gate
# netlist is compiled behind a timescale of its own.
build/sar_logic.vvp: build/sar_logic_gates.v
	printf '`timescale 1ns/1ps\n' > build/timescale.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s sar_logic -o $@ \
	  build/timescale.v $(SC_HD_VERILOG) build/sar_logic_gates.v

synth: $(LOGIC_WRAPPERS) build/sar_logic.vvp

# LOGIC FLOW
# The stock OpenROAD flow places and routes the logic, and its final netlist,
# clock tree and buffers included, becomes the kit-cell netlist of the logic
# deck. The co-simulated control stays on the Yosys netlist.
FLOW_RESULTS := build/flow/results/sky130hd/sar_logic/base
FLOW_SOURCES := rtl/sar_logic.sv flow/config.mk flow/sar_logic.sdc flow/clock_gate.tcl flow/corner_report.tcl flow/run.sh

$(FLOW_RESULTS)/6_final.v: $(FLOW_SOURCES)
	flow/run.sh

# Kit cells enter as black boxes with their pin directions.
build/sar_logic_final.json: $(FLOW_RESULTS)/6_final.v
	yosys -q -p 'read_liberty -lib $(SC_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib; read_verilog $<; hierarchy -check -top sar_logic; write_json $@'

build/sar_logic_cells.spice: build/sar_logic_final.json scripts/synth_spice.py
	$(PYTHON) scripts/synth_spice.py --json $< --out $@ --origin "the flow's final netlist ($(FLOW_RESULTS)/6_final.v)"

flow: build/sar_logic_cells.spice

# GENERATED SOURCES
cdac:
	$(PYTHON) spice/cdac.py

tables:
	$(PYTHON) design/gmid.py

decks:
	$(PYTHON) benches/droop_deck.py

# LAYOUT
# The script reruns every time: it takes a fraction of a second, and a planted
# layout fault rebuilds the GDS in its copy through this target.
layout:
	mkdir -p build/gds
	$(PYTHON) layout/comparator.py build/gds/comparator.gds
	$(PYTHON) layout/cdac.py build/gds/cdac.gds > build/gds/cdac_placement.txt

# The klayout module draws the plots, so this runs where PYTHON_EXE has it.
layout-plot: layout
	$(PLOT_PYTHON) layout/plot.py build/gds/comparator.gds doc/comparator_layout.png
	$(PLOT_PYTHON) layout/plot.py build/gds/cdac.gds doc/cdac_layout.png

# BENCH CLOCKS
build/clock_%.inc: benches/clock.py
	mkdir -p build
	$(PYTHON) benches/clock.py $* $@

clocks: build/clock_37.inc build/clock_230.inc

# RUNS
# The converter at tt alone. Without --at the low-supply row would add a
# second run at 1.62 V.
CONVERTER_RUN := build/runs/converter

converter: $(SIGNOFF_PREREQS)
	signoff sim $(CONFIG) converter --corner tt --at vdd=1.8 --out $(CONVERTER_RUN)
	@grep -h -E '^(frame [0-9]|error_lsb|power)' $(CONVERTER_RUN)/spec/converter/*/command.log

AUTO_RANGE_RUN := build/runs/auto_range

auto-range: $(SIGNOFF_PREREQS)
	signoff sim $(CONFIG) auto_range --corner tt --out $(AUTO_RANGE_RUN)
	@grep -h -E '^(frame [0-9]|error_lsb|wrong_frames)' $(AUTO_RANGE_RUN)/spec/auto_range/tt/post.log

offset: $(SIGNOFF_PREREQS)
	signoff sim $(CONFIG) offset --corner tt

# The offset deck's frame with the logic on kit cells in place of the
# co-simulated control, at the logic deck's options. About 30 CPU minutes.
build/frame_cells.toml: $(CONFIG)
	sed -e 's#^schematic = "build/sar_logic_cosim.spice"#schematic = "build/sar_logic_on_cells.spice"#' \
	  -e 's#^options = .*#options = "method=gear reltol=1e-4 trtol=1 abstol=1e-13 vntol=1e-7 chgtol=1e-15"#' \
	  -e '/^name = "offset"/,/^minutes/ s#^minutes = .*#minutes = 90#' $< > $@

frame-cells: $(SIGNOFF_PREREQS) build/frame_cells.toml
	signoff sim build/frame_cells.toml offset --corner tt --samples 0

# Block benches at the crossings of supply, temperature and passives that the
# sign-off corners leave out, two runs at a time
crossings: $(SIGNOFF_PREREQS)
	$(PYTHON) scripts/crossings.py

# DATASHEET
# The plots read back these runs and are not made in CI. Sample 19 has the
# largest DNL of the 30 fixed-seed samples at tt.
DATASHEET := build/datasheet
DATASHEET_MODEL ?= $(DATASHEET)/model_ff_hot/spec/model/ff_hot
DATASHEET_SAMPLE ?= $(DATASHEET)/model_tt/spec/model/tt_sample_19
DATASHEET_CONVERSION ?= $(DATASHEET)/conversion/spec/conversion/tt
DATASHEET_NOISE ?= $(DATASHEET)/comparator_noise/spec/values.csv

datasheet-runs: $(SIGNOFF_PREREQS)
	signoff sim $(CONFIG) model --corner ff_hot --samples 0 --out $(DATASHEET)/model_ff_hot
	signoff sim $(CONFIG) model --corner tt --samples 30 -j 2 --out $(DATASHEET)/model_tt
	signoff sim $(CONFIG) conversion --corner tt --out $(DATASHEET)/conversion
	signoff sim $(CONFIG) comparator_noise --corner tt,ss_cold,ff_hot --out $(DATASHEET)/comparator_noise

datasheet-plots:
	$(PYTHON) scripts/datasheet_plots.py --model $(DATASHEET_MODEL) --sample $(DATASHEET_SAMPLE) \
	  --conversion $(DATASHEET_CONVERSION) --noise $(DATASHEET_NOISE) --out doc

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

signoff: $(SIGNOFF_PREREQS)
	signoff run $(CONFIG)

signoff-comparator: $(SIGNOFF_PREREQS)
	signoff run signoff/comparator.toml

signoff-cdac: $(SIGNOFF_PREREQS)
	signoff run signoff/cdac.toml

check: test signoff signoff-comparator signoff-cdac

clean:
	rm -rf build
