# angle-range

angle-range is a 10-bit, 1.024 kS/s fully differential SAR ADC for the biopotential channel of an ECG and EEG sensor chip on SKY130. Reference scaling gives two input ranges. The `narrow` pin switches both capacitor DACs from the wide bench reference pair (1.0 V differential full scale, 977 uV LSB) to the narrow pair (0.25 V, 244 uV LSB), so a small EEG signal keeps most of its resolution. The converter runs from a 32.768 kHz clock, 32 cycles a sample, from 1.62 to 1.98 V and 0 to 70 C, with no trim.

```
            vinp ──► bit_switch x11 ──► cdac (p) ──top_p──┐        ┌──► comparator ──► cmp ─┐
 refp_wide ─┐                 ▲ refp/refn      top_p ◄── topplate_switch ◄── vcm            │
 refn_wide ─┼─► range_select ─┤                                                            ▼
 refp_narrow┤                 ▼ refp/refn      top_n ◄── topplate_switch ◄── vcm       sar_logic ──► dout[9:0], dout_narrow, eoc
 refn_narrow┘   vinn ──► bit_switch x11 ──► cdac (n) ──top_n──┘                            ▲
                         ▲ smp conv dp/dn                                    clk rst_n narrow
                         └──────────────────────────── sar_logic ──────────────────────────┘
```

The input is sampled on the bottom plates of two binary-weighted arrays of 1024 `cap_mim_m3_1` units (19.8 fF at tt). The top plates are held at `vcm` by leakage-controlled switches that open half a cycle before the input gates. Conventional charge redistribution then searches the code, one decision a cycle, with a two-stage dynamic comparator (integrating preamp, regenerative latch, NAND SR latch). The SAR control is synthesised from SystemVerilog to `sky130_fd_sc_hd` cells.

## Simulation

The whole-frame benches (`converter`, `agreement`, `offset`) run every analog block on transistors and co-simulate the SAR control. Icarus runs the Yosys gate netlist with the kit's functional models through ngspice's `d_cosim`. In the sign-off configuration the `sar_logic` cell is a wrapper typed out by `scripts/synth_spice.py` in the kit-cell netlist's port order: each input pin enters a kit buffer on transistors whose output a bridge reads, and each output leaves through a kit `buf_2` on transistors fed from `vdd`, so no ideal source touches an analog block. The logic's energy is not simulated there, so the converter bench adds one frame of the logic on kit cells, run alone at tt with the comparator's decisions as a pattern, for the power row. That netlist is the final netlist of the stock OpenROAD flow, with its clock tree and port buffers (logic flow note). That deck checks its own frame and fails on a wrong one, and it runs beside the co-simulated deck. Every bench simulates the comparator as extracted from its layout and the other blocks from their schematics, so figures from these benches are stated as schematic with the extracted comparator, control co-simulated from its gate netlist.

## Results

Rows marked `signoff run` come from the sign-off run of a clean clone of commit 2445dee (`.ci/run`, 38 minutes, `signoff/angle_range.toml` SIGNOFF OPEN with 11 of 19 rows met and every failing row pending, `signoff/comparator.toml` SIGNOFF PASS). In that run every bench simulated the comparator as extracted from its layout and the other blocks from their schematics. Converter and offset figures are schematic with the extracted comparator, control co-simulated from its gate netlist. Other rows name their run. Rows not yet met are listed in `signoff/pending`.

| figure | specification | result | corner | source and run |
|---|---|---|---|---|
| code error of the whole converter, seven frames | <= 1 LSB | 0, 0, 0 LSB | tt, ss_cold, ff_hot | schematic, extracted comparator, `signoff run`, `converter` bench |
| power of the whole converter, co-simulated front end plus logic deck | <= 350 nW (stretch 200) | 133.2 nW | tt | schematic, extracted comparator, logic deck on the flow's netlist, run C1, `converter` bench |
| power parts: `vdd`, `refp_wide`, logic (`refn_wide` and `vcm` take energy back and count zero) | | 42.0, 19.7 and 71.5 nW | tt | schematic, extracted comparator, logic deck on the flow's netlist, run C1, `converter` bench |
| front-end power parts: `vdd`, `refp_wide` | | 32.3 and 23.2 nW, 65.4 and 16.6 nW | ss_cold, ff_hot | schematic, extracted comparator, `signoff run`, `converter` bench |
| converter offset, 30 samples, mean minus and plus three sigma | within 6 mV | -3.31 to +3.83 mV | tt | schematic, extracted comparator without mismatch, `signoff run`, `offset` bench |
| differential top-plate droop | <= 100 uV | 3.4 uV | ff_hot | schematic, extracted comparator, `signoff run`, `droop` deck |
| comparator input-referred noise, estimate from .noise | <= 150 uV rms | 79.0, 74.0, 88.1 uV rms | tt, ss_cold, ff_hot | extracted, `signoff run`, `comparator_noise` deck |
| smallest input beyond the comparator's own offset that it decides rightly in both signs, 4 and 8 kOhm returns | <= 61 uV (own row) | 25.3, 10.6, 45.0 uV | tt, ss_cold, ff_hot | extracted, `signoff run`, `kickback` deck |
| comparator offset without mismatch, decision time, energy a decision | | -0.005 mV, 0.54 us, 3.42 pJ | tt | extracted, `signoff run signoff/comparator.toml` (comparator note, run L1) |
| comparator DRC and LVS | clean, matched | clean, 40 devices and 7 ports matched | | extracted, `signoff run signoff/comparator.toml` |
| bit switch and selector on-resistance, 0.6 to 1.2 V | <= 20 kOhm (design target) | 11.3 kOhm | ss_cold | schematic, `signoff run`, `switch_ron` deck |
| top-plate switch leakage difference | <= 1.5 pA (design target) | 0.006 pA | ff_hot | schematic, `signoff run`, `topplate_leak` deck |
| front-end supply leakage in conversion | | 0.62, 0.055 and 0.019 nA | ff_hot, tt, ss_cold | schematic comparator, `leakage` deck, `signoff sim` (switch note) |
| logic bench failures, RTL and gate netlist | 0 | 0 | none | `signoff run`, `logic` bench |
| outputs unknown after reset | 0 | 0 | none | `signoff run`, `logic` bench |
| worst setup slack of the logic, 5% derate | >= 0 | 8255.860 ns | flow's slow and fast | flow's extracted layout, run F1, `flow` bench |
| worst hold slack of the logic, 5% derate | >= 0 | 0.194 ns | flow's slow and fast | flow's extracted layout, run F1, `flow` bench |
| violations after detailed routing | 0 | 0 | none | run F1, `flow` bench |
| clock-gating check of `clkc`, setup and hold slack | | 15256.819 and 0.559 ns | flow's slow and fast | flow's extracted layout, run F1, `flow` bench |

Run C1 is `signoff sim signoff/angle_range.toml converter --corner tt` with the logic deck on the flow's final netlist, the netlist that run F1 writes. It gave every code exactly (`error_lsb` 0), and the logic deck's own frame check passed. Run F1 is `make flow` in a clean clone of commit 7d0fc6b with an empty HOME. The logic's part rose from 45.9 nW on the Yosys netlist to 71.5 nW, mostly in the flow's clock tree, which switches every cycle (logic flow note).

The seven frames of the converter bench are, in order: wide +0.6 V (beyond full scale, must give 1023), wide code 300, wide 1021, wide 2, narrow 1021, narrow -0.15 V (beyond full scale, must give 0) and narrow 2. Each input in range sits at the centre of its code. The common mode is at `vcm` beyond full scale and at `vcm` - 0.1 V and `vcm` + 0.1 V elsewhere in each range, and the range changes between the fourth and fifth frames. Codes 1021 and 2 put one DAC side mostly on `refp` and the other on `refn`, where the comparator's kickback returns through unequal resistance (failure note on comparator kickback). The power is taken over the second frame. Every frame gave its code at every corner in the run above. The front end leaks little (0.62 nA at ff_hot), so its `vdd` power is switching energy at every corner, mostly the comparator's (3.4 pJ a decision at tt), the switch drivers' and that of the control's boundary cells.

The planted faults are caught in that run: a regular-threshold input PMOS in the bit switch fails `switch_ron`, and a via that drops `dan` onto the `dap` bar in the comparator's layout fails LVS. A third fault, planted since, ends the decision window of the RTL a cycle early. Applied to a copy of commit 7d0fc6b and judged by `signoff sim signoff/angle_range.toml logic`, it gave 656 failures and missed the logic_bench row. It has not yet been through a whole `signoff run`.

The agreement bench converts four DC levels on transistors and in the converter model at the run's corner, and prints the largest code difference in each range (`error_wide_lsb`, `error_narrow_lsb`) with each frame's two codes. No level sits at a code centre, so a model transfer shifted by half an LSB either way changes one code in each range. The range changes between the second and third frames. The transistor codes below come from one `signoff sim` at tt (schematic with the extracted comparator, control co-simulated from its gate netlist). The model is not built yet, so that run stopped with an error after the transistor frames, and the bench has printed no figure.

| frame | range | level | common mode | transistor code, tt | ideal code |
|---|---|---|---|---|---|
| 0 | wide | 0.3 LSB into code 858 (+338.18 mV) | `vcm` | 858 | 858 |
| 1 | wide | 0.7 LSB into code 141 (-361.62 mV) | `vcm` - 0.1 V | 141 | 141 |
| 2 | narrow | 0.7 LSB into code 900 (+94.90 mV) | `vcm` + 0.1 V | 900 | 900 |
| 3 | narrow | 0.3 LSB into code 173 (-82.69 mV) | `vcm` | 173 | 173 |

## CPU time

Minutes a run, one ngspice thread each, read from the run folders of the clean-clone `.ci/run` above, where about eight runs shared the 8 cores at a time. That `.ci/run` took 38 minutes of wall time, its `signoff run` on `signoff/angle_range.toml` 37.6 minutes and its `signoff run` on `signoff/comparator.toml` about half a minute. signoff started the offset samples first, and the converter's runs 12.6 to 15.3 minutes in, so the converter at tt, at 22.9 minutes, set the end. This misses the aim of 30 minutes by 8. The logic deck has since moved to the flow's netlist. In run C1, on a machine shared with other runs, it took 31.4 minutes against 18.2 for the co-simulated deck beside it, so the logic deck now sets the converter's time at tt. `make flow` adds about 1.5 minutes ahead of `signoff run`. No clean-clone `.ci/run` has been made since.

| run | runs in CI | minutes a run |
|---|---|---|
| `converter` bench at tt, seven co-simulated frames, with the logic deck on the flow's netlist beside it (run C1, `signoff sim`) | 1 | 31.5 wall, 49.5 CPU (co-simulated deck 18.2, logic deck 31.4 in a second thread) |
| the same with the logic deck on the Yosys netlist, in the `.ci/run` above | 0, replaced by the row above | 22.9 (logic deck 17.0, in a second thread) |
| `converter` bench at ss_cold and ff_hot, seven co-simulated frames | 2 | 22.2 and 21.8 |
| `agreement` bench at tt, four co-simulated frames, without the model | 3, not yet in a clean-clone run | 11.3 (`signoff sim`, stopped at the model step) |
| `offset` deck, one co-simulated frame a sample | 30 | 2.9 to 5.4 |
| `droop` deck, front end for four frames | 1 | 6.3 |
| `kickback` deck, six comparators, 14 bisection steps | 3 | 2.1 to 2.2 |
| `comparator_noise` deck | 3 | 0.5 to 0.6 |
| `switch_ron`, `topplate_leak` and `logic` benches, and the `switch_ron` fault | 1 each | a few seconds |
| `signoff run signoff/comparator.toml`: lock, DRC, LVS, extraction, `comparator_noise` at three corners on the extracted netlist and the planted layout fault | 1 | about 0.5 wall |
| `leakage` and `switch_drive` decks | 0, no row uses them | a few seconds (`signoff sim`) |
| `make flow`, the stock OpenROAD flow of the logic, two threads, and the logic's kit-cell netlist from its final netlist | 1, ahead of `signoff run` | 1.8 CPU, 1.4 wall (run F1) |
| `flow` bench, the flow's figures read from its reports | 1 | a second |
| `make frame-cells`, the offset frame with the logic on kit cells | 0 | 29.8 CPU (`signoff sim`, on the Yosys netlist, not rerun on the flow's) |
| `conversion` deck, one co-simulated frame for the datasheet's plot | 0, no row uses it | 3.3 (`signoff sim`) |
| `make crossings`, five crossings | 0 | 35.3 CPU, 19.6 wall (crossings note) |

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one block a file (hand-written), `cdac.spice` typed out by `cdac.py`, and the top level `angle_range.spice` |
| `layout/` | the comparator's layout script (gdstk) and its plot script (klayout) |
| `rtl/`, `tb/` | SAR logic, its synthesis script and its Icarus bench |
| `flow/` | the OpenROAD flow's configuration of the logic, its constraints, the finder of the `clkc` gate, the corner report and `run.sh` |
| `scripts/` | the writer of the logic's SPICE netlist of kit cells, of its co-simulation wrapper and of the wrapper's output cells alone (the logic deck's load), `flow_figures.py`, which reads the flow's reports for the `flow` bench, `crossings.py`, which runs the block benches at the crossings through `signoff sim`, and `datasheet_plots.py`, which draws the datasheet's plots from earlier runs |
| `benches/` | ngspice decks, `droop.sp` and `droop_frame.sp` typed out by `droop_deck.py`, the commands of the converter, model and agreement benches, and `clock.py`, which make runs to write the bench clocks under `build/` |
| `model/` | the converter model, its block runner and the measurement code of the converter benches |
| `design/` | gm/ID tables and their generator |
| `signoff/` | sign-off configuration, the copies of the locked limits and `pending` |
| `doc/` | the datasheet and its plots, block notes, design review, design failure notes |
| `tests/` | tests of the model, the measurement code, the flow's report reader and the netlist writer, their cases, and the planted faults |

## Tools

The project needs ngspice (with XSPICE and its Icarus shim `ivlng`), Yosys (with `read_slang`), Icarus Verilog, Python 3 with NumPy, pytest and gdstk, the sky130A kit under `$PDK_ROOT`, OpenROAD with its flow scripts under `$FLOW_HOME` and KLayout, and `signoff`, the machine's sign-off command. `.ci/run` installs the Python packages and checks for the rest. The layout plot also needs the klayout Python module, which the Python of `PYTHON_EXE` has on this machine, and the datasheet's plots need matplotlib. CI makes neither plot, so `.ci/run` installs neither module.

## Use

| command | what it does |
|---|---|
| `make flow` | runs the stock OpenROAD flow on the logic at its slow and fast corners under `build/flow/` (about 1.5 minutes, two threads) and types out the logic deck's kit-cell netlist from its final netlist |
| `make converter` | synthesises the logic, runs the flow and runs the converter bench at tt: seven co-simulated frames, their codes, `error_lsb` and the power with its parts |
| `make frame-cells` | runs the offset deck's frame once at tt with the logic on kit cells (the flow's netlist) in place of the co-simulated control, about 30 CPU minutes on the Yosys netlist |
| `make offset` | runs the offset deck with its 30 mismatch samples at tt |
| `make layout` | draws the comparator into `build/gds/comparator.gds` |
| `make layout-plot` | draws `doc/comparator_layout.png` from that GDS, with the klayout module of `PYTHON_EXE` |
| `make signoff-comparator` | draws the layout and runs `signoff run` on `signoff/comparator.toml` |
| `make datasheet-runs` | runs the model at ff_hot, the model at tt with its 30 mismatch samples, the `conversion` deck at tt and the `comparator_noise` deck at the three corners into `build/datasheet/` (about 12 CPU minutes) |
| `make datasheet-plots` | draws the datasheet's plots into `doc/` from those runs, with matplotlib, and fails on a missing or wrong run |
| `make crossings` | runs the droop, comparator_noise, switch_ron and topplate_leak benches once at each crossing of supply, temperature and passives that the sign-off corners leave out, and writes the table to `build/crossings/crossings.md` (about 20 minutes, two runs at a time) |
| `make check` | runs the tests (measurement code, flow report reader, netlist writer, RTL bench), the flow, and `signoff run` on `signoff/angle_range.toml` and on `signoff/comparator.toml` |

`make check` is the test command, and `.ci/run` calls it. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which CI prints.
