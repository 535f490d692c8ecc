# Converter model

The model in `model/converter.py` converts by the architecture's transfer function, with each term taken from a block simulation at the corner of the run. It gives the figures that a transistor run cannot reach in CI: the SNDR of a 4096-sample tone in each range, SNDR against level in the wide, narrow and automatic modes, and the wide-range DNL over capacitor mismatch. The `model` bench (`benches/model.py`) runs the block decks through the run's header and netlist, builds the parameters and prints the figures. It shares no result with another bench and keeps no cache.

## Equations

Each side's charge is held when its top-plate switch opens, with the top plate at `vcm` plus its kT/C noise and each bottom plate at the input. For trial code D the p bits go to `refp` when set and to `refn` when clear, the n bits do the opposite, the p dummy sits on `refn` and the n dummy on `refp`:

    top_p = vcm + n_p + sum_k C_pk (V_pk - vinp) / Ctop_p
    top_n = vcm + n_n + sum_k C_nk (V_nk - vinn) / Ctop_n

with `n_p` and `n_n` drawn from N(0, kT/Ctop) once a conversion. `Ctop` is the whole top-plate capacitance, so the attenuation `a = sum_k C_k / Ctop` scales input and DAC alike. The comparator's `inp` faces `top_n`, so decision j (MSB first) keeps its bit when

    x = top_n - top_p - droop * (2 + j) / 11 - offset + noise_j
    x - e * sign(x) > 0

The droop grows linearly over the 11-cycle hold, and the decision at the falling edge of cycle 21 + j comes 2 + j cycles after the top plates open. `noise_j` is drawn anew for each decision. `e` is the decision error that the kickback leaves (failure note on comparator kickback), applied against the sign of every decision as a worst case.

The binary search is monotonic in its input whatever the DAC, because two inputs part at their first differing decision in the order of their values. Each code edge is therefore found by bisection of the noiseless transfer, and DNL and INL are taken against the end-point line of edges 1 and 1023. SNDR counts every FFT bin other than DC and the tone as noise (coherent tone, no window).

## Parameters

| parameter | deck | what the deck measures |
|---|---|---|
| bit capacitances `C_pk`, `C_nk` | `cdac_caps.sp` | both arrays alone, top plate driven at 1 kHz, each bottom plate held, so each bottom source carries its own bit's current |
| `Ctop_p`, `Ctop_n` | `attenuation.sp` | front end held, bits of both sides moved from `refn` to `refp` with the inputs at `vcm`, top-plate swing per bottom-plate volt, which is `(sum C_k - C_dummy) / Ctop` |
| comparator noise and offset | `comparator_noise.sp` | .noise estimate at the integration operating point and bisected trip point, extracted comparator, `clkc` through a kit `buf_2` |
| decision error `e` | `kickback.sp` | largest trip-point shift with the inputs returned through 4 and 8 kOhm against 6 and 6 kOhm, either orientation, extracted comparator |
| droop | `droop_frame.sp` | one frame of the front end at -0.49 V and `vcm` - 0.1 V (the worst case of the four-frame droop deck at ff_hot), signed change of `top_p - top_n` over the hold |
| temperature, references, `vcm` | run's corner | |

A corner run also prints `kickback_uv`, the smallest input that the same kickback deck decides rightly in both signs. The project's rows `kickback` and `kickback_low_supply` read it there, so the `kickback` bench runs that deck only at the edges of the common-mode window.

The arrays are the extracted layout of the capacitor array note, whose bit capacitances include the wiring between the top plate and each unit's bottom plate, 0.739 fF a unit. A corner run also prints the DNL of those arrays without mismatch (`dnl_wide_systematic_lsb`), each array's own top-plate parasitic and the largest difference between the two sides' bits.

Both arrays sit in one capacitor deck, so in a mismatch sample they draw in sequence from the sample's seed as they do in the converter. A mismatch run simulates only that deck. Its top plates then carry the arrays' own wiring, since the rest of the parasitic scales both sides alike and moves no code edge.

## Capacitor mismatch in SNDR

The SNDR rows of the specification are judged at the three corners, where the arrays take their nominal values, so they carry no capacitor mismatch. Mismatch enters SNDR through two of the project's own rows (design review, R16). In each of the 30 fixed-seed mismatch samples at tt the bench converts the same 4096-sample tone in both ranges with that sample's arrays and kT/C over its top plates, and prints `sndr_wide_mismatch_db` and `sndr_narrow_mismatch_db`. A sample simulates the capacitor deck alone, so these figures carry no comparator noise, offset, decision error or droop. Those terms do not depend on the arrays and are judged at each corner by the SNDR rows. The rows `sndr_wide_mismatch` and `sndr_narrow_mismatch` take the mean minus three sigma of the 30 samples, against at least 60.5 dB in the wide range and 60 dB in the narrow one. The ideal quantiser gives 60.96 dB, and kT/C alone takes the narrow range to 60.6 dB at tt, so the limits leave about half a dB for mismatch.

A sample's top plates carry the arrays' own wiring only, 20.59 pF at tt against 20.64 pF for the whole top plate of the corner run. With the nominal arrays of run M5 the narrow SNDR with kT/C alone is 60.616 dB over the arrays' own top plates and 60.613 dB over the whole top plate, so the sample reads 0.003 dB high.

The model leaves out reference and input settling (0.1 LSB in 7 us at ss_cold against the 15 us half cycle), the input network's own noise, which the 1 kOhm source and the top-plate switch band-limit, charge injection of the top-plate switches (an offset common to every code), and any dependence of the comparator on its input common mode.

## Results

From `signoff sim signoff/angle_range.toml model` at each corner (run M1 at tt, M2 at ss_cold and M3 at ff_hot, with the comparator extracted and every other block from its schematic). DNL is from the 30 fixed-seed mismatch samples of run M1 at tt. Run M5 repeated tt with its 30 samples after the samples began to print SNDR, and gave the same corner figures and DNL. Run M6 is the model at ff_hot with the supply at 1.62 V, where the comparator is noisiest (design review, R19).

| figure | specification | tt | ss_cold | ff_hot | ff_hot at 1.62 V |
|---|---|---|---|---|---|
| SNDR, wide, -1 dBFS at 249.25 Hz | >= 56 dB | 60.51 dB | 60.62 dB | 60.28 dB | 60.35 dB |
| SNDR, narrow | >= 50 dB (stretch 54) | 56.93 dB | 57.43 dB | 55.71 dB | 55.84 dB |
| wide DNL, mean plus three sigma | <= 0.6 LSB | 0.091 LSB | | | |
| SNDR with each sample's arrays and kT/C, wide, mean minus three sigma | >= 60.5 dB (own row) | 60.886 dB | | | |
| the same, narrow | >= 60 dB (own row) | 60.554 dB | | | |
| unit capacitance | | 19.85 fF | 23.48 fF | 16.61 fF | 16.61 fF |
| attenuation, p and n | | 0.9843, 0.9843 | 0.9867, 0.9867 | 0.9814, 0.9813 | 0.9814, 0.9813 |
| comparator noise | | 79.0 uV | 74.0 uV | 88.1 uV | 97.5 uV |
| comparator offset | | -4.7 uV | -1.6 uV | -7.3 uV | -3.1 uV |
| decision error | | 24.5 uV | 9.9 uV | 44.3 uV | 27.5 uV |
| droop of the frame | | -1.6 uV | -0.8 uV | -2.4 uV | -1.6 uV |

The narrow range loses 3.2 to 5.2 dB to the ideal 60.96 dB, almost all of it comparator noise (0.32 narrow LSB at tt). A comparator's noise costs less than the same input noise would, because it is drawn anew at each decision. The tests hold it between the two. The DNL samples range from 0.016 to 0.092 LSB, near the 0.09 LSB of the design review's Monte Carlo of the kit's MIM matching.

At 1.62 V the comparator at ff_hot is 11% noisier than at 1.98 V, but its decision error falls from 44.3 to 27.5 uV, so the narrow SNDR there, 55.84 dB, is 0.13 dB above that of ff_hot at 1.98 V. The block figures of run M6 with the decision error set to 44.3 uV give 55.27 dB, and with the noise set to 88.1 uV 56.24 dB. The lowest narrow SNDR of the four points stays at ff_hot, 5.7 dB above the limit and 1.7 dB above the stretch.

Over the 30 samples of run M5 the wide SNDR with the sample's arrays and kT/C ran from 60.894 to 60.932 dB (mean 60.914, sigma 0.009) and the narrow from 60.573 to 60.630 dB (mean 60.599, sigma 0.015). With the nominal arrays of the same run they are 60.921 and 60.616 dB, so mismatch costs 0.01 and 0.02 dB on average and 0.03 and 0.04 dB in the worst sample.

The clean-clone sign-off run C2 (README) gave the same figures at every corner and the same DNL. There each corner run took 3.5 to 3.7 minutes of wall time beside other runs, most of it the kickback deck and the droop frame, and a mismatch sample ran the capacitor deck alone in about a second.

| run | command | CPU |
|---|---|---|
| M5 | `signoff sim signoff/angle_range.toml model --corner tt --samples 30 -j 1` | 7.4 minutes for tt, tt at 1.62 V (which `signoff sim` adds for the low-supply rows) and the 30 samples, beside four to six ngspice runs of other work on the 8 cores |
| M6 | `signoff sim signoff/angle_range.toml model --corner ff_hot --at vdd=1.62 --samples 0` | 3.1 minutes, beside four to six ngspice runs of other work on the 8 cores |
| M7 | `signoff sim signoff/angle_range.toml agreement --corner tt --samples 0` | 11.7 minutes, 8.6 of them the co-simulated deck's analysis, beside four to six ngspice runs of other work on the 8 cores |

## Agreement with the transistors

The `agreement` bench converts four DC levels on transistors and in the model with the corner's own block parameters. Each level sits 0.3 LSB from a code edge, one above an edge and one below in each range, so any shift of the model's transfer beyond 0.3 LSB, either way, changes one code in each range. The specification's agreement rows allow 1 LSB. The project's own rows `agreement_exact_wide` and `agreement_exact_narrow` judge the same figures at 0 codes at every corner (design review, R14). A model whose transfer moves by more than 0.3 LSB at one of the levels fails them, as the review's model with the dummies swapped, whose every edge moved by 1 LSB, would have. The clean-clone sign-off run C2 gave 0 in both ranges at every corner. Run M7 at tt on the present model gave 0 in both ranges again, with codes 858, 141, 900 and 173 from both the transistors and the model.

The agreement holds the model's static transfer: the array weights, the attenuation, the dummy connection and the offset, droop and decision error at those levels. It does not hold the noise terms, since the transistor frames are noiseless (devices are silent in transient) and the model converts them without noise. Comparator noise and kT/C rest on the block decks and on the tests of the parameter reader.

## Automatic range selection

In the automatic mode the logic chooses each frame's range from the code of the frame before (angle-range architecture, Automatic range selection). The model takes the rule from `model/range_rule.py`, which states the logic's rule once in Python, and applies it frame by frame. Reset leaves code 0 in the wide range with no quiet frame counted, so the first frame is wide. A narrow code below 128 or above 895, a clipped code included, sends the next frame to the wide range. After N consecutive wide codes from 448 to 575 the next frame is narrow, with N = 2, 16, 128 or 1024 by `release_sel`. Each code reads as `(D - 511.5)` LSB of the range that `dout_narrow` gives.

| function | gives |
|---|---|
| `auto_ranges(wide_codes, narrow_codes, release_sel, state)` | the range of each frame from each frame's code in either range, and the rule's state (code, range, quiet count) after the last frame |
| `both_ranges(params, vinp, vinn, rng)` | the codes of the same frames in the wide and the narrow range, with the same draws |
| `convert_auto(params, vinp, vinn, release_sel, rng, state)` | the codes of a sequence of frames in the automatic mode and the range of each code |
| `code_value(params, codes, narrow)` | the differential input that each code reads as in its range |
| `level_records(params, dbfs, release_sel, state, seed)` | the test tone at a level of the wide range, converted in the wide, narrow and automatic modes and read as input |
| `floor_dbfs(levels, sndr)`, `zero_sndr_dbfs(levels, sndr)` | the level where SNDR reaches 0 dB, on the fitted floor line and on the curve itself |

A frame's kT/C and comparator noise do not depend on its range. The model therefore converts each frame in both ranges with the same draws and takes the code of the range that the rule chose, so an automatic record holds exactly the codes of the fixed range wherever it stays in that range.

### SNDR against level

Run R1 is `signoff sim signoff/angle_range.toml model --corner ff_hot --samples 0 --out build/datasheet/model_ff_hot` at commit dfa7d8f, the model run at ff_hot that `make datasheet-runs` makes. ff_hot has the lowest model SNDR in both ranges (Results), and R1 printed the same figures there as the sign-off run C5, 60.28 and 55.75 dB. Every figure of this section comes from the model with the block parameters of R1 (comparator noise 88.1 uV, decision error 44.4 uV, offset -7.2 uV, droop -4.6 uV, unit 17.36 fF), read back from its folder, unless it names the ideal converter. `make datasheet-plots` draws the plot from the same folder.

The model converts the tone of the SNDR rows (4096 samples, 997 cycles at 249.25 Hz) at levels from -90 to 0 dBFS of the wide range in 2 dB steps, with 0.25 dB steps from -20 to -12 dBFS, where the automatic mode changes range, and at -1 and -13.04 dBFS, the tone of the SNDR rows in each range. Every mode converts with the same draws. The automatic record holds codes of both scales, so its SNDR is taken on the input-referred values of its codes. The tone repeats with the record, so the rule runs once over the record and the automatic record is its second pass, from the state that the first pass left. The start of the record then does not depend on the release setting.

We draw the automatic curve with the release after 1024 frames (`release_sel` 3). The tone lies near a quarter of the sample rate, so its samples fall on four phases that drift by 9.5 degrees every four samples, and a short count can find a run of quiet frames while the tone's peaks still lie beyond the release window. With the release after 2 frames the mode goes narrow at and below -15.0 dBFS, and after 16 frames at and below -17.0 dBFS. After 128 and 1024 frames it goes narrow only below the release threshold of 64 wide LSB (-18.06 dBFS), the level below which a signal of any frequency is released, and the two settings give the same curve. A steady tone between the release and attack thresholds stays in the range that it came from. From reset it converts wide there, and from the narrow range it stays narrow up to the attack threshold of 384 narrow LSB (-14.54 dBFS). The plot shows both paths.

We take the dynamic range of a mode as the full scale of its largest range (0 dBFS for the wide and automatic modes, -12.04 dBFS for the narrow one) less the level at which SNDR reaches 0 dB on the line of slope one through the sweep's levels with SNDR from 20 to 40 dB. At those levels the noise floor of the mode's smallest range sets SNDR, so the line's level is the power of that floor against a full-scale sine of the wide range. We do not take the level at which the curve itself crosses 0 dB. In the wide range a tone smaller than an LSB toggles codes 511 and 512, and the comparator's noise dithers that one decision, so the curve levels off near 5 dB from -62 to -54 dBFS and crosses 0 dB at -68.2 dBFS, a level that the comparator's noise sets and not the range's quantisation. The crossings are listed beside the dynamic range.

![SNDR against level in the three modes](datasheet_dynamic_range.png)

| figure | wide | narrow | automatic |
|---|---|---|---|
| peak SNDR | 61.25 dB at 0 dBFS | 56.53 dB at -12.25 dBFS | 61.25 dB at 0 dBFS |
| SNDR at the tone of the SNDR rows | 60.28 dB at -1 dBFS | 55.75 dB at -13.04 dBFS | |
| 0 dB on the floor line | -61.24 dBFS | -68.72 dBFS | -68.72 dBFS |
| dynamic range | 61.2 dB | 56.7 dB | 68.7 dB |
| 0 dB crossing of the curve | -68.16 dBFS | -68.50 dBFS | -68.50 dBFS |

With the release after 1024 frames the automatic mode converts the whole record in the narrow range at and below -18.25 dBFS from reset, and in the wide range at and above -14.50 dBFS from the narrow range. These are the sweep levels nearest the thresholds of -18.06 and -14.54 dBFS, and no record at a level of the sweep changed range within the record.

The architecture expects about 70 dB for the automatic mode and about 61 for either range alone. The model gives 68.7 dB at ff_hot, with 61.2 dB for the wide range and 56.7 for the narrow one. The automatic mode keeps the top of the wide range and the floor of the narrow range, which lies 7.5 dB below the wide floor rather than the 12.04 dB of the references, because the comparator's 88 uV is 0.36 of a narrow LSB. The same sweep on the ideal converter, with 20 fF units at 70 C and kT/C alone, gives 73.6 dB, and with 100 uV of comparator noise added 69.3 dB.

The sweep takes about 5 s of CPU in the plot script and does not run in CI. R1 took 2.0 minutes of wall time and 3.7 CPU minutes, with the point at 1.62 V that `signoff sim` adds for the low-supply rows.

## Tests

`tests/test_converter_model.py` holds the model to known answers: the codes of code centres and beyond full scale, an offset that moves every edge by its value, a decision error that turns a decision 0.1 LSB from its threshold, the ideal quantiser's SNDR within 0.1 dB of 60.96 dB, kT/C noise of 1 LSB against the SNDR of the same input noise within 0.3 dB, comparator noise between that and half of it, the DNL of a planted MSB unit in both signs (+0.998 and -1 LSB at code 511), and missing or garbled parameters and logs, which must fail.

The tests of the automatic mode use the ideal converter and inputs at code centres. With each release setting the range changes at the frame after the N-th quiet wide code, with codes 448 and 575 counted as quiet. A wide code of 576 or 447 restarts the count, and so does a clipped one after reset. A narrow code of 896 or 127, or a clipped one, sends the next frame wide, and 895 and 128 keep it narrow. Each code reads back within half an LSB of its range. A noisy sequence holds the codes of either range converted with the same draws, and the tone's record holds the wide codes at -1 dBFS, the narrow codes at -30 dBFS, and at -16 dBFS the range that it came from. The floor line and the 0 dB crossing of a straight curve fall at its known level.

`tests/test_model_parameters.py` gives the parameter reader stand-in block figures, printed in the decks' units, whose answers are known by hand, and checks every field of the corner's and of a sample's parameters in SI units (design review, R15). The two sides differ in every figure, so a side read for the other fails. Two more tests run the reader's parameters through the model:

- A planted droop of 0.4 wide LSB moves the MSB edge by 2/11 of it and the edge decided by the LSB by all of it, each over the attenuation, and both upward.
- With a top plate of twice its array, the spread of 20 000 codes of one held input matches kT/C over the whole top plate, with the quantiser's 1/12 LSB^2, within 3%. kT/C over the array alone reads 1.41 times higher.

Each of these slips, planted one at a time in a scratch copy of the model, made at least one of these tests fail: comparator noise read at half, offset read in uV as if it were mV, the top plate halved in the corner's or in a sample's parameters, droop read with its sign swapped or doubled, droop applied in the model with its sign swapped or doubled, and kT/C over the array alone. No slip was committed.

`tests/test_model_bench.py` runs the bench's mismatch sample on stand-in parameters: it prints DNL and SNDR in both ranges, within 0.1 dB of 60.96 dB in the wide range for ideal arrays, and a planted MSB four units heavy loses more than 3 dB in both ranges.

`tests/test_agreement.py` runs the agreement bench on the deck's four levels with a stand-in for the model in the comparison, the ideal converter with every edge moved by a given shift. With no shift both figures are 0, with half an LSB either way both are 1, and the figures change between a shift of 0.25 and 0.35 LSB.

The planted circuit fault `dummy_on_lsb` wires the dummy unit to the LSB's bottom plate in the array's generator, so the LSB holds two units. In run M4 (that patch on a copy, tt) every mismatch sample gave a DNL of 1.00 LSB and the dnl_wide row failed. The wide SNDR fell to 55.1 dB there too. The sign-off run C2 planted it again and the dnl_wide row failed, so the fault was caught.
