# angle-range

angle-range is a 10-bit, 1.024 kS/s fully differential SAR ADC for the biopotential channel of an ECG and EEG sensor chip on SKY130. Reference scaling gives two input ranges. The `narrow` pin switches both capacitor DACs from the wide bench reference pair (1.0 V differential full scale, 977 uV LSB) to the narrow pair (0.25 V, 244 uV LSB), so a small EEG signal keeps most of its resolution. With `auto_range` high the logic chooses each frame's range itself, with a fast attack on a loud narrow code and a release after 2 to 1024 quiet wide frames set by `release_sel`. The converter runs from a 32.768 kHz clock, 32 cycles a sample, from 1.62 to 1.98 V and 0 to 70 C, with no trim.

## Quick start

Two commands on a fresh clone, with the tools below installed. Each was run on a fresh clone of commit 2724409 with an empty HOME, beside four other ngspice runs on the 8 cores (run Q1).

| command | what it does | time in Q1 |
|---|---|---|
| `make converter` | draws the comparator and the capacitor array, synthesises the logic, runs the flow and then the converter bench at tt: each frame's level, common mode, range, code and ideal code, the largest code error and the power with its parts | 10.6 minutes of wall time, 19.7 CPU minutes (the converter deck and the logic deck run side by side) |
| `make test` | the tests of the model, the measurement code, the flow report reader, the netlist writer and the array's layout, and the RTL bench on the RTL and the gate netlist | 5.5 s (Q1, before the array's test, which draws and extracts the array in about 3 s more) |

Since Q1 the logic deck has grown with the automatic range selection and took 13.1 minutes in run C6 (CPU time), so `make converter` now takes about that long. `make auto-range` runs the automatic range bench at tt alone.

`make check` is the whole sign-off, which `.ci/run` calls.

```
            vinp ──► bit_switch x11 ──► cdac (p) ──top_p──┐        ┌──► comparator ──► cmp ─┐
 refp_wide ─┐                 ▲ refp/refn      top_p ◄── topplate_switch ◄── vcm            │
 refn_wide ─┼─► range_select ─┤                                                            ▼
 refp_narrow┤                 ▼ refp/refn      top_n ◄── topplate_switch ◄── vcm       sar_logic ──► dout[9:0], dout_narrow, eoc
 refn_narrow┘   vinn ──► bit_switch x11 ──► cdac (n) ──top_n──┘                            ▲
                         ▲ smp conv dp/dn            clk rst_n narrow auto_range release_sel
                         └──────────────────────────── sar_logic ──────────────────────────┘
```

The input is sampled on the bottom plates of two binary-weighted arrays of 1024 `cap_mim_m3_1` units (19.8 fF at tt). The top plates are held at `vcm` by leakage-controlled switches that open half a cycle before the input gates. Conventional charge redistribution then searches the code, one decision a cycle, with a two-stage dynamic comparator (integrating preamp, regenerative latch, NAND SR latch). The SAR control is synthesised from SystemVerilog to `sky130_fd_sc_hd` cells.

The converter has no feedback amplifier and no self-biased block. The comparator is dynamic and clocked, and every switch is driven from the logic, so no loop can ring and no bias point has to start up. That is why the converter's rows hold no stability or start-up figure. The locked stability and start-up rows of the front-end amplifier wait for that amplifier, which is not built yet.

## Simulation

The whole-frame benches (`converter`, `agreement`, `offset`, `auto_range`) run every analog block on transistors and co-simulate the SAR control. Icarus runs the Yosys gate netlist with the kit's functional models through ngspice's `d_cosim`. In the sign-off configuration the `sar_logic` cell is a wrapper typed out by `scripts/synth_spice.py` in the kit-cell netlist's port order: each input pin enters a kit buffer on transistors whose output a bridge reads, and each output leaves through a kit `buf_2` on transistors fed from `vdd`, so no ideal source touches an analog block. The logic's energy is not simulated there, so the converter bench adds one frame of the logic on kit cells, run alone at tt with the comparator's decisions as a pattern, for the power row. That netlist is the final netlist of the stock OpenROAD flow, with its clock tree and port buffers (logic flow note), on the kit cells' schematic netlists, without the cells' or the routing's wiring capacitance, which a chip adds. That deck checks its own frame and fails on a wrong one, and it runs beside the co-simulated deck. Every bench simulates the comparator and both capacitor arrays as extracted from their layouts and the other blocks from their schematics, so figures from these benches are stated as schematic with the extracted comparator and arrays, control co-simulated from its gate netlist. The top level is a schematic, which carries the trunk from each array to the comparator as an estimated load (capacitor array note).

## Sign-off

`signoff` is the machine's sign-off command, and this project needs it. `make check` runs `signoff run` on `signoff/angle_range.toml` (kind models, every row of the specification and the project's own rows), on `signoff/comparator.toml` (kind analog, the drawn comparator) and on `signoff/cdac.toml` (kind analog, the drawn capacitor array with the `dnl_wide` row on the two extracted arrays alone). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which CI prints. `signoff lock` compares the six copies of locked limits in `signoff/` with the lock. The copies for the drawn analog core (`frontend.limits.toml`), the switch cells (`switches.limits.toml`) and the front-end amplifier (`amplifier.limits.toml`) are kept unchanged while those parts are not built. No configuration includes them yet, and `signoff/pending` lists each part and row as not built.

The converter model (`model/converter.py`) gives the SNDR and DNL rows. The `model` bench simulates the model's blocks at the run's corner (both capacitor arrays, the front end's top-plate swing, the extracted comparator's noise, offset and kickback, and one droop frame of the front end) and builds the model from them, and in each mismatch sample it simulates the two capacitor arrays alone (converter model note). The `agreement` bench holds the model against four co-simulated frames at every corner. The logic goes through the kit's stock OpenROAD flow at its slow and fast corners (logic flow note).

## Results

Rows marked C6 come from the clean-clone `.ci/run` of commit e36e1c0 (run C6, described under CPU time), the first with the automatic range selection. Every bench there simulated the comparator and both capacitor arrays as extracted from their layouts and the other blocks from their schematics. Converter, agreement and offset figures are schematic with the extracted comparator and arrays, control co-simulated from its gate netlist. Model figures take their parameters from block simulations at the same corner. Other rows name their run, and the runs are listed below the table.

| figure | specification | result | corner | source | run |
|---|---|---|---|---|---|
| SNDR, wide range, -1 dBFS at 249.25 Hz, 4096 samples | >= 56 dB | 60.51, 60.63, 60.28 dB | tt, ss_cold, ff_hot | model | C6 |
| SNDR, narrow range | >= 50 dB (stretch 54) | 56.91, 57.43, 55.75 dB | tt, ss_cold, ff_hot | model | C6 |
| wide DNL, mean plus three sigma of 30 mismatch samples | <= 0.6 LSB | 0.081 LSB | tt | model, extracted capacitor arrays under mismatch, in both configurations | C6 |
| wide DNL of the drawn arrays without mismatch | <= 0.1 LSB (architecture's budget) | 0.013, 0.012, 0.015 LSB | tt, ss_cold, ff_hot | model, extracted arrays | C6 |
| capacitor array DRC and LVS | clean, matched | clean, 1156 devices and 13 ports matched | | extracted | C6, `signoff/cdac.toml` |
| top-plate parasitic of an array and its trunk | <= 2 % of the array (architecture's budget) | 1.64, 1.40, 1.95 % | tt, ss_cold, ff_hot | extracted array, estimated 60 fF trunk | C6 |
| comparator input-referred noise, estimate from .noise | <= 150 uV rms | 79.0, 74.0, 88.1 uV rms | tt, ss_cold, ff_hot | extracted | C6 |
| converter offset, 30 samples, mean minus and plus three sigma | within 6 mV | -2.47 to +2.51 mV in this draw (C6), and -3.31 to +3.83 mV in the draw of C2 | tt | schematic, extracted comparator and arrays, all with mismatch | C6, C2 |
| differential top-plate droop | <= 100 uV | 5.8 uV | ff_hot | schematic, extracted comparator and arrays | C6 |
| power of the whole converter, co-simulated front end plus logic deck, automatic mode off | <= 350 nW (stretch 200, claimed for the logic deck's netlist only) | 144.6 nW | tt | schematic, extracted comparator and arrays, logic deck on the flow's netlist, on the kit cells' schematic netlists, without the cells' or the routing's wiring capacitance, which a chip adds | C6 |
| model against transistors, four DC levels, wide and narrow | <= 1 LSB | 0 and 0 LSB at each corner | tt, ss_cold, ff_hot | model and schematic, extracted comparator and arrays | C6 |
| the same, no code may differ | 0 LSB (own rows `agreement_exact_wide`, `agreement_exact_narrow`) | 0 and 0 LSB at each corner | tt, ss_cold, ff_hot | model and schematic | C6 |
| code error of the whole converter, seven frames | <= 1 LSB | 0, 0, 0 LSB | tt, ss_cold, ff_hot | schematic, extracted comparator and arrays | C6 |
| logic bench failures, RTL and gate netlist, 2492 frames each with the automatic range cases | 0 | 0 | none | Icarus | C6 |
| automatic mode at the shortest release, seven frames: largest code error in the range that `dout_narrow` gives | <= 1 LSB (own row `auto_range_function`) | 0 LSB | tt | schematic, extracted comparator and arrays | C6 |
| the same run, frames in another range than the rule gives | 0 (own row `auto_range_frames`) | 0 | tt | schematic, extracted comparator and arrays | C6 |
| dynamic range in the wide, narrow and automatic modes, tone of the SNDR rows | | 61.2, 56.7 and 68.7 dB | ff_hot | model | converter model note, run R1 |
| outputs unknown after reset | 0 | 0 | none | Icarus | C6 |
| worst setup slack of the logic, 5% derate | >= 0 | 8255.547 ns | flow's slow and fast | flow's extracted layout | C6 |
| worst hold slack of the logic, 5% derate | >= 0 | 0.207 ns | flow's slow and fast | flow's extracted layout | C6 |
| violations after detailed routing | 0 | 0 | none | flow's routed layout | C6 |
| clock-gating check of `clkc`, setup and hold slack | | 15256.753 and 0.586 ns | flow's slow and fast | flow's extracted layout | C6 |
| bit switch and selector on-resistance, 0.6 to 1.2 V | <= 20 kOhm (own row) | 11.3 kOhm | ss_cold | schematic | C6 |
| top-plate switch leakage difference | <= 1.5 pA (own row) | 0.006 pA | ff_hot | schematic | C6 |
| smallest input beyond the comparator's own offset that it decides rightly in both signs, 4 and 8 kOhm returns | <= 61 uV (own row) | 25.9, 10.7, 45.4 uV | tt, ss_cold, ff_hot | extracted | C6 |
| the same with the comparator's inputs at 0.8 and 1.0 V | <= 61 uV (own rows `kickback_inputs_0v8`, `kickback_inputs_1v0`) | 37.1 and 54.2 uV | ff_hot | extracted | C6 |
| SNDR with each sample's arrays and kT/C, no comparator term, mean minus three sigma of 30 samples, wide and narrow | >= 60.5 and >= 60 dB (own rows `sndr_wide_mismatch`, `sndr_narrow_mismatch`) | 60.903 and 60.579 dB | tt | model, extracted capacitor arrays under mismatch | C6 |
| the rows ending in `_low_supply`: code error, droop, comparator noise, top-plate leakage, kickback, wide and narrow SNDR | as their rows | 0 LSB, 6.7 uV, 97.5 uV rms, 0.006 pA, 28.3 uV, 60.33 and 55.78 dB | ff_hot at 1.62 V | as their rows | C6 |
| comparator DRC and LVS | clean, matched | clean, 40 devices and 7 ports matched | | extracted | C6, `signoff/comparator.toml` |
| comparator offset without mismatch, decision time, energy a decision | | -0.005 mV, 0.54 us, 3.42 pJ | tt | extracted | comparator note, run L1 |
| comparator offset over 30 mismatch samples, mean and sigma | | -0.085 and 1.12 mV | tt | extracted | comparator note, run L5 |
| power parts: `vdd`, `refp_wide`, logic (`refn_wide` and `vcm` take energy back and count zero) | | 43.1, 26.8 and 74.7 nW | tt | as the power row | C6 |
| front-end power parts: `vdd`, `refp_wide` | | 33.2 and 30.3 nW, 67.0 and 23.7 nW, 37.2 and 23.9 nW | ss_cold, ff_hot, ff_hot at 1.62 V | schematic, extracted comparator and arrays | C6 |
| largest current between the range selector's wide and narrow pairs at a range change | | 0.053 and 0.110 uA | tt, ff_hot | schematic | failure note on the range selector pairs |
| front-end supply leakage in conversion | | 0.649 nA | ff_hot | schematic, extracted comparator | failure note on the range selector pairs |

On the drawn arrays the figures moved little from the schematic arrays of run C3. The arrays' wiring adds 0.739 fF between the top plate and each unit (3.7 % of the unit), which scales every bit alike, and their bottom plates carry 3.4 pF to `vss` and the substrate and 1.5 pF between bits, against the schematic's estimate of 1 fF a unit (capacitor array note). That charge is drawn from `refp_wide`, whose power rose by 7.4 nW at tt. The `vdd` part rose by 5.6 nW at ff_hot alone in C5, and in C6 it read 67.0 nW again, as in C3 (below).

| figure | schematic arrays, C3 | extracted arrays, C5 |
|---|---|---|
| SNDR wide at tt, ss_cold, ff_hot (dB) | 60.50, 60.62, 60.27 | 60.51, 60.63, 60.28 |
| SNDR narrow at tt, ss_cold, ff_hot (dB) | 56.90, 57.45, 55.68 | 56.91, 57.43, 55.75 |
| wide DNL, mean plus three sigma (LSB) | 0.091 | 0.081 |
| SNDR with mismatch, wide and narrow (dB) | 60.886, 60.554 | 60.903, 60.579 |
| agreement and code error, every corner (LSB) | 0 | 0 |
| offset, mean minus and plus three sigma (mV) | -2.66 to +3.25 | -2.36 to +2.87 |
| droop at ff_hot, and at 1.62 V (uV) | 8.4, 5.7 | 5.8, 6.7 |
| power at tt: whole, `vdd`, `refp_wide`, logic (nW) | 119.2, 43.2, 19.4, 56.6 | 126.6, 43.1, 26.8, 56.6 |
| `refp_wide` at ss_cold, ff_hot, ff_hot at 1.62 V (nW) | 22.8, 16.3, 16.5 | 30.3, 23.7, 23.9 |
| `vdd` at ss_cold, ff_hot, ff_hot at 1.62 V (nW) | 33.2, 66.8, 37.1 | 33.2, 72.4, 37.1 |

The extracted netlist orders its units differently and adds the 132 edge dummies, so each mismatch sample of C5 is a new draw, not the draw of C3 on new wiring.

Run C6 added the automatic range selection. The logic's power at tt rose from 56.6 to 74.7 nW with the mode off: its 16 new flip-flops (the count of quiet frames and the synchronisers of `auto_range` and `release_sel`) are clocked every cycle, and the clock tree grew with them (logic flow note). The front end's figures held, except two. The offset spread moved from -2.36 to +2.87 mV to -2.47 to +2.51 mV, because the co-simulated control gained three input buffers on transistors and every mismatch sample is therefore a new draw. The `vdd` part at ff_hot read 67.0 nW against 72.4 in C5 with the same deck options, so that figure moves by about 8 % between runs of the same deck, as it moved with reltol in the tolerance study (K5 against K6).

The seven frames of the converter bench are, in order: wide +0.6 V (beyond full scale, must give 1023), wide code 300, wide 1021, wide 2, narrow 1021, narrow -0.15 V (beyond full scale, must give 0) and narrow 2. Each input in range sits at the centre of its code. The common mode is at `vcm` beyond full scale and at `vcm` - 0.1 V and `vcm` + 0.1 V elsewhere in each range, and the range changes between the fourth and fifth frames. Codes 1021 and 2 put one DAC side mostly on `refp` and the other on `refn`, where the comparator's kickback returns through unequal resistance (failure note on comparator kickback). The power is taken over the second frame. The front end leaks little (0.62 nA at ff_hot), so its `vdd` power is switching energy at every corner, mostly the comparator's (3.4 pJ a decision at tt), the switch drivers' and that of the control's boundary cells.

The automatic range bench converts seven frames at tt with `auto_range` high from reset and the shortest release, two quiet frames. Two quiet wide codes (540 and 470) release the third frame to the narrow range, where a step to +199.7 mV clips at 1023. The attack puts the fourth frame, the same step, in the wide range (716). Two quiet wide codes (500 and 560) follow, and the seventh frame converts narrow code 300. Every code came out exact in the range that `dout_narrow` gave, and every range came in the frame that the rule set from the pins and the frame before (datasheet, Automatic range selection). The measurement of the converter, agreement, offset and automatic range benches now takes each frame's range from `dout_narrow` and checks it against that rule (design review, R25).

The agreement bench converts four DC levels, each 0.3 LSB from a code edge, so a model transfer shifted by half an LSB either way changes one code in each range: wide +338.18 mV (code 858) and -361.62 mV (code 141), narrow +94.90 mV (code 900) and -82.69 mV (code 173). The common mode is at `vcm` for the first and last and at `vcm` - 0.1 V and `vcm` + 0.1 V for the others, and the range changes between the second and third frames. The model converts the same held inputs with the corner's own block parameters, and every code agreed at every corner. The agreement holds the model's static transfer to within 0.3 LSB, not its noise terms: the transistor frames are noiseless and the model converts them without noise, so comparator noise and kT/C rest on the block decks and on the tests of the parameter reader (converter model note, Agreement with the transistors). The project's rows `agreement_exact_wide` and `agreement_exact_narrow` judge the agreement figures at 0 codes at every corner.

The extracted comparator keeps each finger as its own instance, so it draws mismatch in the offset samples too. On its own, over 30 samples at tt, it gave a sigma of 1.12 mV (comparator note, run L5), most of the converter's spread.

Six faults are planted in C6, each a patch to a copy of the project, and each was caught.

| fault | patch | caught by | figure in C6 |
|---|---|---|---|
| regular-threshold input PMOS in the bit switch | `tests/faults/input_pmos_regular.patch` | `switch_ron` row | 617.7 kOhm at ss_cold |
| dummy unit drawn on the LSB bus and listed on the LSB in the schematic, so LVS still matches | `tests/faults/dummy_on_lsb.patch` | `dnl_wide` row of the model | 1.004 LSB |
| decision window of the RTL ending a cycle early | `tests/faults/decision_window_short.patch` | `logic_bench` row | 5082 failures |
| attack window of the RTL on the code's top two bits, 256 codes from either end | `tests/faults/attack_window_wide.patch` | `logic_bench` row | 4 failures |
| via that drops `dan` onto the `dap` bar in the comparator's layout | `tests/faults/dan_bar_short.patch` | LVS in `signoff/comparator.toml` | LVS mismatch |
| one unit of bit 5 landed on the bit 6 bus in the array's layout | `tests/faults/unit_on_wrong_bus.patch` | LVS in `signoff/cdac.toml` | MIM area of bit 5 279 against 288 um^2, bit 6 585 against 576 |

Runs named above other than C6:

| run | what it is |
|---|---|
| C2 | the clean-clone `.ci/run` of commit ef9c526, with the arrays from their schematics, whose offset samples are another draw |
| C3 | the clean-clone `.ci/run` of commit 00036db, with the arrays from their schematics, described under CPU time |
| C5 | the clean-clone `.ci/run` of commit 4f376f7, on the extracted arrays before the automatic range selection, described under CPU time |
| C7 | the clean-clone `.ci/run` of commit fc79273, with the netlists and decks of C6 on a slower machine, described under CPU time |
| C8 | the clean-clone `.ci/run` of commit 9f1e68b, with the netlists and decks of C6 and longer bench time-outs, described under CPU time |
| T1 | `signoff sim` of the offset deck at tt in two mismatch samples at commit dde9086, recorded in the note on the bench time-outs |
| T2 | `signoff sim` of the automatic range deck at tt at commit dde9086, recorded in the note on the bench time-outs |
| R1 | `signoff sim` of the model at ff_hot, from which the model draws SNDR against level in the three modes, recorded in the converter model note |
| L1 | `signoff run signoff/comparator.toml`, recorded in the comparator note |
| L5 | `comparator_noise` in 30 mismatch samples at tt through a scratch copy of the configuration, recorded in the comparator note |
| Q1 | the quick start's two commands on fresh clones of commit 2724409 with an empty HOME |

## CPU time

Run C6 is `.ci/run` in a clean clone of commit e36e1c0 with an empty HOME, timed by the shell's `time`, with every bench on the extracted arrays and the automatic range selection in the logic. It took 22.2 minutes of wall time and 149.6 CPU minutes of user time (1.6 of system time) on 8 cores, within the aims of 30 minutes and 160 CPU minutes. On a machine of 2 cores that should come to about 77 minutes, which was not measured. `signoff run` on `signoff/angle_range.toml` took 19.4 minutes for its 34 row items and 16 s for its four faults, and ended SIGNOFF PASS. `signoff run` on `signoff/comparator.toml` and on `signoff/cdac.toml` ended SIGNOFF PASS too. The tests and `make flow` came ahead of them. The two commits after e36e1c0 record this run in the documents and in `signoff/pending`. The third takes the model's conversion in both ranges into one function, takes the reference spans in one place in the measurement, and runs the measurement of the offset and automatic range benches as a module (`python3 -m model.measure`). After it pytest passed (120 cases), `signoff sim` of the offset deck in two mismatch samples gave the values of C6 (0.3662 and -0.8545 mV), and the measurement as a module read the automatic range run of C6 with the same figures. The whole `.ci/run` was not rerun after these commits.

Run C7 is `.ci/run` in a clean clone of commit fc79273 with an empty HOME, with the netlists and decks of C6 and six copies of locked limits. It ended SIGNOFF PASS on all three configurations with every figure of C6, and took 45.7 minutes of wall time and 299.9 CPU minutes of user time (2.4 of system time) on 8 cores. That misses both aims, so `ci_time` stands in `signoff/pending`. Every deck ran slower on this machine than in C6: the converter deck at tt took 24.3 minutes against 11.4, the agreement deck 15.0 to 16.1 against 6.7 to 6.9, the logic deck 21.7 against 13.1, and the automatic range deck 19.4 against 9.1. The kickback deck at ff_hot, run again after C7 with two runs on the idle machine, took 1.2 minutes against 0.9 in C6 with eight runs sharing the cores. No netlist or deck changed between the two runs, so the difference lies in the machine. The commits after fc79273 record this run in the README and in `signoff/pending` and shorten one row of the datasheet, and the whole `.ci/run` was not rerun after them.

Run C8 is `.ci/run` in a clean clone of commit 9f1e68b with an empty HOME, after the CI run of commit dde9086 had failed in the `spec` check. Its output on record does not name the row, and we take a bench time-out as the cause (note on the bench time-outs). Its netlists and decks were those of C6, with longer time-outs. It ended SIGNOFF PASS on all three configurations, and every worst figure and every range of the sign-off table equalled those of C6. It took 52.8 minutes of wall time and 347.3 CPU minutes of user time (2.6 of system time) on 8 cores, which misses both aims. The converter deck took 27.6 to 31.3 minutes a corner, the logic deck 25.1, the agreement deck 17.1 to 18.2, the automatic range deck 22.9 and an offset frame 2.9 to 3.6. The commits after 9f1e68b raise three time-outs again to at least twice the longest run of C8, record the run in the documents and in `signoff/pending`, and add a comment to the configuration. After them `signoff validate` read the configuration, `signoff lock` passed and pytest passed (120 cases). The whole `.ci/run` was not rerun.

Against run C5 (commit 4f376f7, 22.2 minutes and 146.5 CPU minutes), the automatic range bench added 9.1 minutes and the logic deck 4.0 (13.1 against 9.1), because the logic grew from 47 to 63 flip-flops and its deck now needs reltol 1e-3 (tolerance study, Logic deck with the automatic range selection). The `kickback` and `kickback_low_supply` rows now read the kickback deck that the model bench runs at each corner for its decision error, so the `kickback` bench runs only at the two edges of the common-mode window and took 1.8 minutes against 5.6. The earlier clean-clone runs took 20.3 minutes and 134.1 CPU minutes (C3, commit 00036db, arrays from their schematics) and 20.9 minutes and 135.8 CPU minutes (C4, commit 1ba52d7). A run's time moves by up to a fifth with the load on the machine (C3 against C4).

Each deck sets its own tolerances, chosen by what its figure needs and held to the rule of the tolerance study at ten times tighter (tolerance study, Whole-frame decks and the logic deck, and Block decks). Against run C2 of commit ef9c526, which took 45.3 minutes and 272.7 CPU minutes, a co-simulated frame costs less than half, and the droop and kickback decks less than half.

Minutes a run, the analysis time that each deck's log prints (summed over the decks of a command bench), from the run folders of C6, where about eight runs shared the 8 cores at a time. One ngspice thread a run, except the converter at tt, which runs its logic deck in a second thread.

| run | runs in C6 | minutes a run | minutes in all |
|---|---|---|---|
| `converter` bench at tt, seven co-simulated frames, with the logic deck on the flow's netlist beside it | 1 | 11.4 and 13.1 | 24.5 |
| `converter` bench at ss_cold, ff_hot and ff_hot at 1.62 V, seven co-simulated frames | 3 | 12.4, 12.0 and 10.7 | 35.1 |
| `offset` deck, one co-simulated frame a sample | 30 | 0.98 to 1.77 | 39.0 |
| `agreement` bench, four co-simulated frames and the model's block decks | 3 | 8.6 to 8.8 (the deck 6.7 to 6.9) | 26.1 |
| `auto_range` deck, seven co-simulated frames in the automatic mode | 1 | 9.1 | 9.1 |
| `model` bench at a corner: capacitor, attenuation, comparator, kickback and droop-frame decks | 4 | 1.9 to 2.4 | 8.7 |
| `model` bench in a mismatch sample, the capacitor deck alone | 30 | about 1 s | 0.3 wall |
| `droop` deck, front end for four frames, at ff_hot and at ff_hot at 1.62 V | 2 | 2.9 and 3.0 | 5.8 |
| `kickback` deck, six comparators, 12 bisection steps, at ff_hot with the inputs at 0.8 and 1.0 V | 2 | 0.9 | 1.8 |
| `comparator_noise` deck | 4 | 0.3 wall | 1.1 wall |
| `switch_ron`, `topplate_leak`, `logic` and `flow` benches | 5 | a few seconds | |
| the four faults of `signoff/angle_range.toml`, each its row alone | 4 | 16 s in all | 0.3 |
| `signoff run signoff/comparator.toml`: lock, DRC, LVS, extraction, `comparator_noise` at three corners on the extracted netlist and the planted layout fault | 1 | about 0.4 wall | 0.4 |
| `signoff run signoff/cdac.toml`: lock, DRC, LVS, extraction, the model on the extracted arrays in 30 mismatch samples and the planted layout fault | 1 | about 0.2 wall | 0.4 (25 s of CPU in run A1 of the capacitor array note) |
| `make flow`, the stock OpenROAD flow of the logic, two threads, and the logic's kit-cell netlist from its final netlist | 1, ahead of `signoff run` | 1.8 CPU, 1.5 wall (logic flow note, run F5) | 1.8 |
| `leakage`, `switch_drive` and `conversion` decks | 0, no row uses them | a few seconds, and about 2 for `conversion` (tolerance study, W6) | |
| `make frame-cells`, the offset frame with the logic on kit cells | 0 | 29.8 CPU (`signoff sim` on the Yosys netlist, not rerun on the flow's) | |
| `make crossings`, five crossings of five benches | 0 | 39 CPU, about 20 wall (crossings note, run X9, before the block decks' tolerances) | |

The runs add up to about 154 minutes of the logs' analysis and wall times, against 149.6 CPU minutes of user time that `time` measured for the whole run. The two measures differ, so the table gives each run's share, and the total is the measured one. The co-simulated frames of the converter and agreement decks took 1.53 to 1.77 minutes each and the logic deck 13.1, against the aims of 1.5 and 8 that `signoff/pending` holds.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one block a file (hand-written), `cdac.spice` typed out by `cdac.py`, and the top level `angle_range.spice` |
| `layout/` | the layout scripts of the comparator and of the capacitor array (gdstk), their shared layers and shape functions (`shapes.py`), and the plot script (klayout) |
| `rtl/`, `tb/` | SAR logic, its synthesis script and its Icarus bench |
| `flow/` | the OpenROAD flow's configuration of the logic, its constraints, the finder of the `clkc` gate, the corner report and `run.sh` |
| `scripts/` | the writer of the logic's SPICE netlist of kit cells, of its co-simulation wrapper and of the wrapper's output cells alone (the logic deck's load), `flow_figures.py`, which reads the flow's reports for the `flow` bench, `crossings.py`, which runs the block benches at the crossings through `signoff sim`, `residuals.py` and `frame_profile.py`, which compare two runs' top-plate residuals and count a frame's time points by phase for the tolerance study, and `datasheet_plots.py`, which draws the datasheet's plots from earlier runs |
| `benches/` | ngspice decks, `droop.sp` and `droop_frame.sp` typed out by `droop_deck.py`, the commands of the converter, model and agreement benches, and `clock.py`, which make runs to write the bench clocks under `build/` |
| `model/` | the converter model, its block runner and the measurement code of the converter benches |
| `design/` | gm/ID tables and their generator |
| `signoff/` | sign-off configuration, the copies of the locked limits and `pending` |
| `doc/` | the datasheet and its plots, block notes, design review, design failure notes |
| `tests/` | tests of the model, the measurement code, the flow's report reader, the netlist writer and the array's layout, their cases, and the planted faults |

## Tools

The project needs ngspice (with XSPICE and its Icarus shim `ivlng`), Yosys (with `read_slang`), Icarus Verilog, Python 3 with NumPy, pytest and gdstk, the sky130A kit under `$PDK_ROOT`, OpenROAD with its flow scripts under `$FLOW_HOME` and KLayout, and `signoff`, the machine's sign-off command. `.ci/run` installs the Python packages and checks for the rest. The layout plot also needs the klayout Python module, which the Python of `PYTHON_EXE` has on this machine, and the datasheet's plots need matplotlib. CI makes neither plot, so `.ci/run` installs neither module.

## Use

| command | what it does |
|---|---|
| `make flow` | runs the stock OpenROAD flow on the logic at its slow and fast corners under `build/flow/` (about 1.5 minutes, two threads) and types out the logic deck's kit-cell netlist from its final netlist |
| `make converter` | synthesises the logic, runs the flow and runs the converter bench at tt: seven co-simulated frames, their codes, `error_lsb` and the power with its parts |
| `make frame-cells` | runs the offset deck's frame once at tt with the logic on kit cells (the flow's netlist) in place of the co-simulated control, about 30 CPU minutes on the Yosys netlist |
| `make auto-range` | runs the automatic range bench at tt: seven co-simulated frames in the automatic mode, each frame's code and range against the rule, `error_lsb` and `wrong_frames` |
| `make offset` | runs the offset deck with its 30 mismatch samples at tt |
| `make layout` | draws the comparator into `build/gds/comparator.gds` and one side's capacitor array into `build/gds/cdac.gds`, with the array's placement map in `build/gds/cdac_placement.txt` |
| `make layout-plot` | draws `doc/comparator_layout.png` and `doc/cdac_layout.png` from those GDS files, with the klayout module of `PYTHON_EXE` |
| `make signoff-comparator` | draws the layout and runs `signoff run` on `signoff/comparator.toml` |
| `make signoff-cdac` | draws the layout and runs `signoff run` on `signoff/cdac.toml`, in about 7 s |
| `make datasheet-runs` | runs the model at ff_hot, the model at tt with its 30 mismatch samples, the `conversion` deck at tt and the `comparator_noise` deck at the three corners into `build/datasheet/` (about 12 CPU minutes) |
| `make datasheet-plots` | draws the datasheet's plots into `doc/` from those runs, with matplotlib, and fails on a missing or wrong run |
| `make crossings` | runs the droop, comparator_noise, switch_ron, topplate_leak and kickback benches once at each crossing of supply, temperature and passives that the sign-off corners leave out, and writes the table to `build/crossings/crossings.md` (39 CPU minutes, about 20 minutes of wall time at two runs at a time) |
| `make check` | runs the tests (model, measurement code, flow report reader, netlist writer, array layout, RTL bench), the flow, and `signoff run` on `signoff/angle_range.toml`, `signoff/comparator.toml` and `signoff/cdac.toml` |

`make check` is the test command, and `.ci/run` calls it.
