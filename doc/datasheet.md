# angle-range datasheet

angle-range is a 10-bit fully differential SAR ADC on SKY130 for the biopotential channel of an ECG and EEG sensor chip. It converts at 1.024 kS/s from a 32.768 kHz clock, 32 cycles a sample, and draws 144.6 nW at the typical corner (schematic, extracted comparator and arrays, run C6), with the logic's part on the kit cells' schematic netlists, without the cells' or the routing's wiring capacitance, which a chip adds. The input is sampled on the bottom plates of two binary-weighted arrays of 1024 MIM units, and the code is found by charge redistribution with a two-stage dynamic comparator. A range pin switches both arrays from the wide reference pair (1.0 V differential full scale, 977 uV LSB) to the narrow pair (0.25 V, 244 uV LSB), so a small EEG signal keeps most of its resolution. In the automatic mode the logic chooses the range of each frame itself, with a fast attack and a slow release. The converter has no trim.

Every figure below names its run, listed under Runs at the end, and says whether it comes from the model, the schematic or an extracted layout. The whole-frame benches simulate every analog block on transistors, the comparator as extracted from its layout and the other blocks from their schematics, with the SAR control co-simulated from its gate netlist. Such figures are marked "schematic, extracted comparator".

## Pins

| pin | direction | function | level |
|---|---|---|---|
| `vdd` | supply | supply of the front end and the logic | 1.62 to 1.98 V |
| `vss` | supply | ground | 0 V |
| `vinp`, `vinn` | in | differential input, sampled in cycles 1 to 19 of each frame | common mode within `vcm` ± 0.1 V, each pin 0 V to `vdd` without harm |
| `vcm` | in | common mode of both top plates while they track | 0.9 V |
| `refp_wide`, `refn_wide` | in | wide reference pair | 1.15 V and 0.65 V |
| `refp_narrow`, `refn_narrow` | in | narrow reference pair | 0.9625 V and 0.8375 V |
| `clk` | in | conversion clock, 32 cycles a sample | 32.768 kHz, 0 to `vdd` |
| `rst_n` | in | asynchronous reset, active low, released through a synchroniser, and turns every switch off | 0 to `vdd` |
| `narrow` | in | range select, 1 for the narrow pair, synchronised and registered at cycle 0 | 0 to `vdd` |
| `auto_range` | in | automatic range selection, 1 to let the logic choose each frame's range, synchronised | 0 to `vdd` |
| `release_sel1`, `release_sel0` | in | release setting of the automatic mode, synchronised (Automatic range selection) | 0 to `vdd` |
| `dout9` to `dout0` | out | code of the last frame, loaded on the rising edge of `clk` that raises `eoc` and held until the next, so it is taken on the falling edge of `eoc` | 0 to `vdd`, 10 fF in the benches |
| `dout_narrow` | out | range in which `dout` was converted, loaded on the rising edge of `clk` that raises `eoc` and held until the next, so it is taken on the falling edge of `eoc` | 0 to `vdd` |
| `eoc` | out | high for cycle 31, when `dout` and `dout_narrow` are loaded | 0 to `vdd` |

The code is offset binary. With `Vdiff = vinp - vinn` and `LSB = 2 (refp - refn) / 1024` of the range in use, the code D satisfies `(D - 512) LSB <= Vdiff < (D - 511) LSB` and is clipped to 0 and 1023. Each input samples onto one array through its bit switches: 21.1 pF to the top plate at tt, 24.8 pF at ss_cold and 17.8 pF at ff_hot (model, capacitor deck on the extracted arrays in run C5), and about 3.4 pF of bottom-plate wiring to `vss` and the substrate (capacitor array note).

## Operating conditions

| condition | minimum | typical | maximum | unit |
|---|---|---|---|---|
| supply `vdd` | 1.62 | 1.8 | 1.98 | V |
| temperature | 0 | 27 | 70 | C |
| `vcm` | | 0.9 | | V |
| wide references `refp_wide`, `refn_wide` | | 1.15, 0.65 | | V |
| narrow references `refp_narrow`, `refn_narrow` | | 0.9625, 0.8375 | | V |
| input common mode | `vcm` - 0.1 | `vcm` | `vcm` + 0.1 | V |
| differential full scale, wide | -0.5 | | +0.5 | V |
| differential full scale, narrow | -0.125 | | +0.125 | V |
| `clk` frequency, 50% duty | | 32.768 | | kHz |
| sample rate | | 1.024 | | kS/s |

The figures hold under the bench conditions of the architecture (angle-range architecture, Bench conditions). The references and `vcm` come from ideal sources through 1 kOhm with 10 pF at the pin, each input through 1 kOhm, and `clk`, `rst_n` and `narrow` from sources with 5 ns edges through 1 kOhm. The reference and common-mode voltages are the same at every corner. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high R and C) and ff_hot (ff, 1.98 V, 70 C, low R and C).

The common-mode window keeps the comparator's NMOS pair above about 0.7 V at ss_cold. Inputs beyond full scale clip at 0 and 1023 while the common mode is in its window, and the next frame is unaffected.

## Frame timing

A frame is 32 cycles of `clk` (30.5 us each). Each cycle begins at a rising edge of `clk`. Decisions fall on the low half of a cycle, so the DAC settles for half a cycle before each decision and the SR latch holds the decision until the code register takes it at the next rising edge.

| cycle | event |
|---|---|
| 0 | the range, `narrow` synchronised or the automatic rule's, is registered and drives the range selector, and every bottom-plate switch is off |
| 1 to 19 | `smp` and `smp_top` are high, the bottom plates track the inputs and the top plates sit at `vcm` |
| 19, falling edge | `smp_top` falls and the top plates float |
| 20 | `smp` falls, the bottom plates float for one cycle (break before make) |
| 21 | `conv` rises with trial code 1000000000, and the MSB is decided at the falling edge |
| 22 to 30 | the last decision is registered and the next bit set, one decision at each falling edge |
| 31 | the LSB is registered, `dout` and `dout_narrow` are loaded and `eoc` is high |

The hold, from `smp_top` falling to the last decision, lasts 11 cycles (336 us). A change of `narrow`, `auto_range` or `release_sel` before the rising edge of cycle 30 applies to the next frame. A change in cycles 30 and 31 applies to the next frame or the one after, and `dout_narrow` always gives the range of `dout`. After `rst_n` rises, the synchroniser takes two edges, and the first code appears at the end of the first whole frame.

![Frame timing](datasheet_timing.png)

The diagram is drawn from the architecture's frame table (angle-range architecture, Frame). The converter bench's logic deck checks each of these edges on the netlist of kit cells, and the co-simulated benches check that `eoc` rises 11.5 cycles after `smp_top` falls, once every 32 cycles.

## Automatic range selection

With `auto_range` high the logic chooses each frame's range from the code of the frame before, as an automatic gain control does, and `narrow` has no effect. A loud code sends the next frame to the wide range at once (attack). A run of quiet wide codes sends it back to the narrow range (release). Reset starts in the wide range with no quiet frame counted. The architecture names the release pins `release[1:0]`, and they are `release_sel1` and `release_sel0` here, since `release` is a keyword of SystemVerilog.

| code of the frame just ended | input it reads as | next frame |
|---|---|---|
| narrow, 0 to 127 or 896 to 1023, clipped included | beyond ±93.75 mV, 75 % of the narrow full scale | wide |
| narrow, 128 to 895 | within ±93.75 mV | narrow |
| wide, 448 to 575 (quiet) | within ±62.5 mV, half the narrow full scale | narrow after N quiet wide frames in a row, else wide |
| wide, any other code | beyond ±62.5 mV | wide, and the count starts again |

| `release_sel1`, `release_sel0` | N | release time at 1.024 kS/s |
|---|---|---|
| 0, 0 | 2 | 1.95 ms |
| 0, 1 | 16 | 15.6 ms |
| 1, 0 | 128 | 125 ms |
| 1, 1 | 1024 | 1.00 s |

The gap between the attack at ±93.75 mV and the release at ±62.5 mV is a quarter of the narrow full scale, so a signal near either threshold does not toggle the range from frame to frame. The short settings suit ECG, whose R waves come about once a second, and the long ones EEG, with long pauses between artefacts.

The rule takes the code that is loaded into `dout` at cycle 31 and loads its decision at cycle 0 of the next frame, so it adds no latency. `auto_range` and `release_sel` pass through synchronisers as `narrow` does, and the pins at the rising edge of cycle 30 decide the next frame. While `auto_range` is low the count of quiet frames stays at zero, and a change of `release_sel` during a count applies from the next frame: a setting shorter than the count already reached releases at the next quiet frame.

Each code reads as `(D - 511.5)` LSB of the range that `dout_narrow` gives, 976.6 uV in the wide range and 244.1 uV in the narrow one. A narrow code of 0 or 1023 is clipped: the input lay beyond -125 mV or +125 mV, so the code bounds the input and does not measure it. A signal that grows from 75 % to beyond 100 % of the narrow full scale within one sample period, 31.25 mV in 977 us, clips once in this way, and the next frame converts it in the wide range.

On transistors at tt, with the automatic mode on from reset at the shortest release, the converter converted seven frames with every code exact in the range that `dout_narrow` gave and every range in the frame that the rule set (schematic, extracted comparator and arrays, control co-simulated, run C6):

| frame | input (mV) | range | code | why this range |
|---|---|---|---|---|
| 0 | +27.83 | wide | 540 | reset |
| 1 | -40.53 | wide | 470 | one quiet frame |
| 2 | +199.71 | narrow | 1023, clipped | two quiet frames, release |
| 3 | +199.71 | wide | 716 | clipped narrow code, attack |
| 4 | -11.23 | wide | 500 | a loud frame before it |
| 5 | +47.36 | wide | 560 | one quiet frame |
| 6 | -51.64 | narrow | 300 | two quiet frames, release |

The own rows `auto_range_function` and `auto_range_frames` judge this run's largest code error in its own range and its number of frames in another range than the rule's. The logic bench checks both thresholds on each side, every release setting, a count cut short by one loud code, reset in each state and a change of `auto_range` and of `release_sel` in every cycle of a frame (logic flow note, Logic bench).

In the model at ff_hot the automatic mode keeps the top of the wide range and the floor of the narrow one, and gives 68.7 dB of dynamic range against 61.2 dB for the wide range and 56.7 dB for the narrow one (SNDR against level, under Curves). A steady tone goes narrow when its peaks stay below -18.06 dBFS of the wide range, and wide when they pass -14.54 dBFS. With the release after 2 or 16 frames a tone near a quarter of the sample rate can find N quiet samples in a row with its peaks above the release threshold, and then goes narrow at up to -15.0 and -17.0 dBFS (converter model note, Automatic range selection).

## Specification

Rows of the specification's locked limits first, then the project's own rows. A result in bold is not met.

| row | specification | result | corner | source | run |
|---|---|---|---|---|---|
| `sndr_wide` | >= 56 dB | 60.51, 60.63, 60.28 dB | tt, ss_cold, ff_hot | model, extracted comparator parameters | C6 |
| `sndr_narrow` | >= 50 dB | 56.91, 57.43, 55.75 dB | tt, ss_cold, ff_hot | model, extracted comparator parameters | C6 |
| `dnl_wide` | <= 0.6 LSB, mean plus three sigma of 30 samples | 0.081 LSB | tt | model, extracted arrays, in both configurations | C6 |
| `comparator_noise` | <= 150 uV rms, estimate from .noise | 79.0, 74.0, 88.1 uV rms | tt, ss_cold, ff_hot | extracted | C6 |
| `offset` | within ±6 mV, mean minus and plus three sigma of 30 samples | -2.47 to +2.51 mV in this draw (C6), and -3.31 to +3.83 mV in the draw of C2 | tt | schematic, extracted comparator and arrays, all with mismatch | C6, C2 |
| `droop` | <= 100 uV | 5.8 uV | ff_hot | schematic, extracted comparator and arrays | C6 |
| `power` | <= 350 nW | 144.6 nW | tt | schematic, extracted comparator and arrays, and the logic deck on the flow's netlist, on the kit cells' schematic netlists, without the cells' or the routing's wiring capacitance, which a chip adds | C6 |
| `agreement_wide` | <= 1 LSB | 0, 0, 0 LSB | tt, ss_cold, ff_hot | model against schematic, extracted comparator and arrays | C6 |
| `agreement_narrow` | <= 1 LSB | 0, 0, 0 LSB | tt, ss_cold, ff_hot | model against schematic, extracted comparator and arrays | C6 |
| `function_typical` | <= 1 LSB | 0 LSB | tt | schematic, extracted comparator and arrays | C6 |
| `function_corners` | <= 1 LSB | 0, 0, 0 LSB | tt, ss_cold, ff_hot | schematic, extracted comparator and arrays | C6 |
| `logic_bench` | 0 failures | 0 | none | RTL and gate netlist in Icarus | C6 |
| `logic_reset` | 0 unknown outputs | 0 | none | RTL and gate netlist in Icarus | C6 |
| `flow_setup` | >= 0 ns | 8255.547 ns | flow's slow and fast, 5% derate | flow's extracted layout | C6 |
| `flow_hold` | >= 0 ns | 0.207 ns | flow's slow and fast, 5% derate | flow's extracted layout | C6 |
| `flow_route` | 0 violations | 0 | | flow's routed layout | C6 |
| `sndr_narrow_stretch` | >= 54 dB (stretch) | 56.91, 57.43, 55.75 dB | tt, ss_cold, ff_hot | model, extracted comparator parameters | C6 |
| `power_stretch` | <= 200 nW (stretch) | 144.6 nW, claimed for that netlist only | tt | as the `power` row | C6 |
| `switch_ron` (own) | <= 20 kOhm from 0.6 to 1.2 V | 11.25 kOhm | ss_cold | schematic | C6 |
| `topplate_leak` (own) | <= 1.5 pA | 0.0056 pA | ff_hot | schematic | C6 |
| `kickback` (own) | <= 61 uV | 25.9, 10.7, 45.4 uV | tt, ss_cold, ff_hot | extracted, the model bench's kickback deck | C6 |
| `function_low_supply` (own) | <= 1 LSB | 0 LSB | ff_hot at 1.62 V | schematic, extracted comparator and arrays | C6 |
| `droop_low_supply` (own) | <= 100 uV | 6.7 uV | ff_hot at 1.62 V | schematic, extracted comparator and arrays | C6 |
| `comparator_noise_low_supply` (own) | <= 150 uV rms | 97.5 uV rms | ff_hot at 1.62 V | extracted | C6 |
| `topplate_leak_low_supply` (own) | <= 1.5 pA | 0.0056 pA | ff_hot at 1.62 V | schematic | C6 |
| `kickback_low_supply` (own) | <= 61 uV | 28.3 uV | ff_hot at 1.62 V | extracted, the model bench's kickback deck | C6 |
| `kickback_inputs_0v8` (own) | <= 61 uV | 37.1 uV | ff_hot, comparator inputs at 0.8 V | extracted | C6 |
| `kickback_inputs_1v0` (own) | <= 61 uV | 54.2 uV | ff_hot, comparator inputs at 1.0 V | extracted | C6 |
| `sndr_wide_low_supply` (own) | >= 56 dB | 60.33 dB | ff_hot at 1.62 V | model, extracted comparator parameters | C6 |
| `sndr_narrow_low_supply` (own) | >= 50 dB | 55.78 dB | ff_hot at 1.62 V | model, extracted comparator parameters | C6 |
| `agreement_exact_wide` (own) | 0 LSB | 0, 0, 0 LSB | tt, ss_cold, ff_hot | model against schematic, extracted comparator and arrays | C6 |
| `agreement_exact_narrow` (own) | 0 LSB | 0, 0, 0 LSB | tt, ss_cold, ff_hot | model against schematic, extracted comparator and arrays | C6 |
| `sndr_wide_mismatch` (own) | >= 60.5 dB, mean minus three sigma of 30 samples | 60.903 dB | tt | model, extracted arrays under mismatch with kT/C, no comparator term | C6 |
| `sndr_narrow_mismatch` (own) | >= 60 dB, mean minus three sigma of 30 samples | 60.579 dB | tt | model, extracted arrays under mismatch with kT/C, no comparator term | C6 |
| `auto_range_function` (own) | <= 1 LSB | 0 LSB | tt | schematic, extracted comparator and arrays, automatic mode | C6 |
| `auto_range_frames` (own) | 0 frames | 0 | tt | schematic, extracted comparator and arrays, automatic mode | C6 |

The agreement bench converts four DC levels on transistors and in the model with the same corner's block parameters: wide +338.18 mV (code 858) and -361.62 mV (code 141), narrow +94.90 mV (code 900) and -82.69 mV (code 173), each 0.3 LSB from a code edge, with the common mode at `vcm` and at the edges of its window. The two gave the same code at every level and corner. The own rows `agreement_exact_wide` and `agreement_exact_narrow` judge the same figures at 0 codes, so a model transfer shifted by more than 0.3 LSB fails them. The agreement holds the model's static transfer, not its noise terms (converter model note, Agreement with the transistors). The flow rows are the worst over the flow's slow and fast corners with a 5% derate (logic flow note). The rows ending in `_low_supply` hold ff devices at 70 C with the supply at 1.62 V, the crossing of the specification's ranges that the corners leave out (crossings note). The SNDR rows with mismatch convert the tone with each sample's arrays and kT/C alone, since a mismatch sample simulates the capacitor arrays and not the comparator (converter model note, Capacitor mismatch in SNDR). Every figure of this table comes from the clean-clone sign-off run C6 (`.ci/run` of commit e36e1c0, README), which ended SIGNOFF PASS on all three configurations with every bench on the extracted capacitor arrays and the automatic range selection in the logic. The README compares it with run C5 before the automatic range selection and with run C3 on the schematic arrays. The offset samples of C6 are new mismatch draws, since the co-simulated control gained three input buffers on transistors. Each netlist change draws the samples anew. The spread of 30 samples is 30 % narrower in the draw of C6 than in that of C2, which ran on the schematic arrays. The leakage rows of the power table below and the figures under Other figures that name D runs come from earlier runs on the schematic arrays. The kickback figure comes from the `kickback` deck that each model run simulates for its decision error. The rows `kickback` and `kickback_low_supply` read it from the model bench, and the `kickback` bench runs the same deck only at the edges of the common-mode window.

The function rows come from seven co-simulated frames at each corner: wide +0.6 V (beyond full scale, 1023), wide codes 300, 1021 and 2, narrow code 1021, narrow -0.15 V (beyond full scale, 0) and narrow code 2, with each input in range at the centre of its code, the common mode at both edges of its window and a range change between the fourth and fifth frames.

## Curves

### Output spectrum

![Output spectrum in both ranges](datasheet_spectrum.png)

The model at ff_hot, the corner with the lowest SNDR, converts 4096 samples of a coherent 249.25 Hz tone (997 cycles) at -1 dBFS in each range (run E1). Comparator noise, kT/C and the capacitor values of the extracted arrays are those of the block decks of that run. The floor is flat and shows no harmonic, because a corner run carries no capacitor mismatch. Quantisation, kT/C and the comparator's noise set it. The narrow range loses 4.5 dB against the wide one (55.75 against 60.28 dB), almost all of it to the comparator's 88 uV, which is 0.36 of a narrow LSB.

### SNDR against level

![SNDR against level in the three modes](datasheet_dynamic_range.png)

The model at ff_hot converts the coherent tone of the SNDR rows at levels from -90 to 0 dBFS of the wide range in the wide, narrow and automatic modes (run R1, block parameters of that corner, extracted comparator and arrays). The automatic curve releases after 1024 frames and is drawn both from reset and from the narrow range, which differ only between the release and attack thresholds. We take a mode's dynamic range as the full scale of its largest range less the level at which the line of slope one through the sweep's points from 20 to 40 dB reaches 0 dB (converter model note, SNDR against level).

| figure | wide | narrow | automatic |
|---|---|---|---|
| peak SNDR | 61.25 dB at 0 dBFS | 56.53 dB at -12.25 dBFS | 61.25 dB at 0 dBFS |
| dynamic range | 61.2 dB | 56.7 dB | 68.7 dB |

The architecture expected about 70 dB in the automatic mode. The narrow floor lies 7.5 dB below the wide floor, not the 12 dB of the references' ratio, because the comparator's 88 uV at ff_hot is 0.36 of a narrow LSB.

### Static linearity

![DNL and INL of the wide range](datasheet_linearity.png)

Wide-range DNL and INL of mismatch sample 19 at tt, the sample with the largest DNL of the 30 in run E2, taken by the model from the code edges of the extracted arrays under that sample's mismatch against the end-point line. The largest DNL is -0.069 LSB at code 511, the last code below the MSB transition, and the INL stays within 0.048 LSB.

### One conversion

![Top plates over one conversion](datasheet_conversion.png)

One wide frame at tt with the input at the centre of code 682 (+166.5 mV), which makes every decision change its sign (run E3). The front end is on transistors with the extracted arrays, and the control is co-simulated. The plot starts one cycle before `smp_top` falls. While the bottom plates float in cycle 20, the input gates' injection moves the top plates by a few mV, which leaves the held charge unchanged. When `conv` rises, the differential steps to -163.3 mV, the input times the top-plate attenuation of 0.981, and each decision then moves it toward zero by half the step before. The spikes at each new trial code are the bottom plates settling through the switches. The frame gave code 682, and the residual after the last trial was +0.47 mV.

### Comparator noise

![Comparator noise over corners](datasheet_comparator_noise.png)

The input-referred noise of the extracted comparator, an estimate from .noise of the preamp held at its integration operating point, at each corner (run E4, the same figures as run D5), against the specification's 150 uV rms. ngspice has no periodic noise analysis, so the noise of the clocked comparator is not simulated directly (comparator note, Noise estimate).

### Comparator layout

![Comparator layout](comparator_layout.png)

The comparator with its SR latch, 25.75 um by 40.47 um, drawn from the GDS that run L1 of the comparator note checked: no DRC error, and LVS matched with 40 devices and 7 ports (comparator note, Layout).

### Capacitor array layout

![Capacitor array layout](cdac_layout.png)

One side's array, 161.97 um by 253.13 um: 1024 units of 3 x 3 um in a common-centroid grid of 32 x 32 inside a ring of 132 edge dummies, with the bit nets' trunks on the left and the top plate's spine on the right. It is drawn from the GDS that run A1 of the capacitor array note checked: no DRC error, and LVS matched with 1156 devices and 13 ports. The converter uses it twice (capacitor array note).

## Power

The converter bench takes each bench source's energy over the second frame, a whole wide-range frame (code 300), at 1.024 kS/s. `vdd` is the front end with the control's boundary cells. A source that takes energy back, as `refn_wide` and `vcm` do, counts zero, because a reference buffer does not return the energy that it sinks. The logic's energy is simulated at tt alone, by one frame of the flow's final netlist on kit cells, with its clock tree and port buffers. The logic's part is on the kit cells' schematic netlists, without the cells' or the routing's wiring capacitance, which a chip adds. Leakage is the front end's `vdd` current in conversion from the `leakage` deck (run D6) times the supply, and its share is taken of the `vdd` part.

| part (nW) | tt | ss_cold | ff_hot |
|---|---|---|---|
| `vdd`, front end and the control's boundary cells | 43.14 | 33.19 | 66.98 |
| `refp_wide` | 26.83 | 30.33 | 23.68 |
| `refn_wide`, which takes energy back | 0 | 0 | 0 |
| `refp_narrow` and `refn_narrow` | 0 | 0 | 0 |
| `vcm`, which takes energy back | 0 | 0 | 0 |
| logic, the flow's netlist, on the kit cells' schematic netlists, automatic mode off | 74.66 | not simulated | not simulated |
| whole converter | 144.63 | 63.52 without the logic | 90.66 without the logic |
| front-end leakage current in conversion (nA) | 0.056 | 0.019 | 0.622 |
| front-end leakage power | 0.101 | 0.031 | 1.232 |
| leakage share of the `vdd` part | 0.23% | 0.09% | 1.7% |
| runs | C6, D6 | C6, D6 | C6, D6 |

On the extracted arrays the `refp_wide` part rose by 7 to 8 nW at every corner against run C3 on the schematic arrays, since the arrays' bottom plates carry about 4.9 pF of wiring (capacitor array note). The `vdd` part held within 0.1 nW at tt and ss_cold. At ff_hot it read 66.8 nW in C3, 72.4 in C5 and 67.0 in C6, with the same deck options, so that figure moves by about 8 % from run to run, as it moved with reltol in the tolerance study (K5 against K6). The `vdd` part is switching energy at every corner, most of it the comparator's. Ten decisions a frame at the comparator's energy under Other figures give 35.1, 27.4 and 47.4 nW at tt, ss_cold and ff_hot. The rest is the switch drivers and the control's boundary cells. The leakage deck gives each block a supply of its own and holds the front end in its conversion state, with the comparator in reset. The boundary cells' leakage is in the `vdd` part but not in the leakage figure. The power of a narrow-range frame was not measured. The logic drew 56.62 nW in run C5, before the automatic range selection. Its 16 new flip-flops are clocked every cycle whether the mode is on or off, and with the larger clock tree they take about 18 nW (logic flow note). In the automatic mode the count of quiet frames changes at most once a frame, which the logic deck, run with the mode off, does not include.

## Other figures

| figure | tt | ss_cold | ff_hot | source | run |
|---|---|---|---|---|---|
| unit with its wiring to the top plate (fF) | 20.60 | 24.23 | 17.36 | model, capacitor deck on the extracted arrays | C5 |
| wide DNL of the drawn arrays without mismatch (LSB) | 0.013 | 0.012 | 0.015 | model, extracted arrays | C5 |
| top-plate parasitic of one array alone (% of the array) | 1.36 | 1.15 | 1.61 | model, capacitor deck on the extracted arrays | C5 |
| top-plate attenuation, p and n | 0.9812, 0.9811 | 0.9839, 0.9839 | 0.9777, 0.9777 | model, attenuation deck on the extracted arrays | C5 |
| comparator offset without mismatch (uV) | -4.7 | -1.6 | -7.2 | extracted | D5 |
| comparator offset over 30 mismatch samples, mean and sigma (mV) | -0.085, 1.12 | | | extracted | L5 |
| comparator decision time, 0.1 mV, worse sign (us) | 0.54 | 0.72 | 0.47 | extracted | D5 |
| comparator energy a decision, clock input included (pJ) | 3.42 | 2.67 | 4.63 | extracted | D5 |
| comparator decision error from kickback, 4 and 8 kOhm returns (uV) | 24.9 | 9.8 | 44.4 | extracted | C5 |
| top-plate droop of the model's frame (uV) | -1.4 | -1.8 | -4.6 | schematic, extracted comparator and arrays | C5 |
| bit-switch on-resistance, worst from 0.6 to 1.2 V (kOhm) | 4.32 | 11.25 | 2.27 | schematic | D6 |
| range-selector on-resistance, worst from 0.6 to 1.2 V (kOhm) | 2.05 | 5.11 | 1.10 | schematic | D6 |
| top-plate switch injection on 20 pF (uV) | -71.6 | -44.0 | -108.9 | schematic | D6 |

The injection of the top-plate switches is common mode. Its mismatch was not rerun here (switch note, Leakage and injection).

## Not covered

- The logic's energy is simulated at tt only, so the ss_cold and ff_hot power leaves it out.
- The logic's part of the power is on the kit cells' schematic netlists, without the cells' or the routing's wiring capacitance, which a chip adds. The `power_stretch` row is claimed for that netlist only.
- The automatic mode was run on transistors at tt only, at the shortest release, and the logic's power was simulated with the mode off. The other settings and the thresholds rest on the logic bench.
- Input settling, the input network's noise and the top-plate switches' injection are not in the model (converter model note, Parameters).
- The model and the converter were run at one crossing only, ff at 1.62 V and 70 C (runs M6 and X10). The offset deck was not run at the crossings.

## Runs

Each `signoff sim` run is of `signoff/angle_range.toml` from the project's root after `make synth clocks layout`, with the configuration's simulator options, one ngspice thread a run and fixed seeds.

| run | command | corner |
|---|---|---|
| E1 | `signoff sim signoff/angle_range.toml model --corner ff_hot --samples 0`, by `make datasheet-runs` at commit 4f376f7, extracted arrays | ff_hot |
| E2 | `signoff sim signoff/angle_range.toml model --corner tt --samples 30 -j 2`, the same | tt, 30 mismatch samples |
| E3 | `signoff sim signoff/angle_range.toml conversion --corner tt`, the same | tt |
| E4 | `signoff sim signoff/angle_range.toml comparator_noise --corner tt,ss_cold,ff_hot`, the same | all three |
| D1 | `signoff sim signoff/angle_range.toml model --corner ff_hot --samples 0` | ff_hot |
| D2 | `signoff sim signoff/angle_range.toml model --corner tt --samples 30 -j 2` | tt, 30 mismatch samples |
| D3 | `signoff sim signoff/angle_range.toml model --corner ss_cold --samples 0` | ss_cold |
| D4 | `signoff sim signoff/angle_range.toml conversion --corner tt` | tt |
| D5 | `signoff sim signoff/angle_range.toml comparator_noise --corner tt,ss_cold,ff_hot` | all three |
| D6 | `signoff sim signoff/angle_range.toml leakage switch_ron topplate_leak --corner tt,ss_cold,ff_hot -j 1` | all three |
| D7 | `signoff sim signoff/angle_range.toml droop --corner ff_hot` | ff_hot |
| D8 | `signoff sim signoff/angle_range.toml converter --corner tt` | tt |
| D9 | `signoff sim signoff/angle_range.toml converter --corner ss_cold` | ss_cold |
| D10 | `signoff sim signoff/angle_range.toml converter --corner ff_hot` | ff_hot |
| D11 | `signoff sim signoff/angle_range.toml logic` | none |
| A1, A2, A3 | `signoff sim signoff/angle_range.toml agreement --corner C` | tt, ss_cold, ff_hot |
| C3 | `.ci/run` of commit 00036db in a clean clone with an empty HOME, the whole `signoff run` of both configurations (README, CPU time) | every corner and crossing of the rows, 30 samples |
| C5 | `.ci/run` of commit 4f376f7 in a clean clone with an empty HOME, the whole `signoff run` of all three configurations on the extracted arrays (README, CPU time) | every corner and crossing of the rows, 30 samples |
| C6 | `.ci/run` of commit e36e1c0 in a clean clone with an empty HOME, the whole `signoff run` of all three configurations on the extracted arrays with the automatic range selection (README, CPU time) | every corner and crossing of the rows, 30 samples |
| R1 | `signoff sim signoff/angle_range.toml model --corner ff_hot --samples 0` at commit dfa7d8f, from which the model draws SNDR against level (converter model note, SNDR against level) | ff_hot |
| F5 | `make flow` at commit dfa7d8f, the logic with the automatic range selection (logic flow note) | flow's slow and fast |
| M5 | `signoff sim signoff/angle_range.toml model --corner tt --samples 30 -j 1` (converter model note) | tt, 30 mismatch samples |
| M6 | `signoff sim signoff/angle_range.toml model --corner ff_hot --at vdd=1.62 --samples 0` (converter model note) | ff_hot at 1.62 V |
| L5 | `comparator_noise` in 30 mismatch samples through a scratch copy of the configuration with a samples row on `comparator_noise.offset_mv` (comparator note) | tt, 30 mismatch samples |
| F2 | `make flow` at commit 09f81a4 (logic flow note) | flow's slow and fast |
| F3 | `signoff sim signoff/angle_range.toml converter --corner tt` on the netlist of F2 (logic flow note) | tt |
| X9 | `make crossings`, the five crossings on the extracted comparator (crossings note) | ff at 1.62 V and 70 C, and four more |
| X10 | `signoff sim signoff/angle_range.toml converter --corner ff_hot --at vdd=1.62` (crossings note) | ff_hot at 1.62 V |
| S1 | `.ci/run` in a clean clone of commit 2445dee, whose `signoff run` gave the offset row (README, Results) | tt, 30 mismatch samples |
| C2 | `.ci/run` in a clean clone of commit ef9c526, whose `signoff run` gave every row (README, Results) | every corner, 30 mismatch samples |

The plots are drawn by `make datasheet-plots` from the folders of runs E1, E2 (sample 19), E3 and E4, which `make datasheet-runs` makes under `build/datasheet/`. Neither target runs in CI.
