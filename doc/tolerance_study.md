# Tolerance study

The droop limit (100 uV) and the narrow half LSB (122 uV) lie far below ngspice's default tolerances, which allow 0.9 mV on a 0.9 V node and 1 pA of current error. The options stand when, with every tolerance ten times tighter, droop moves by less than 10 uV, every code is unchanged, and the comparator, clocked through its kit buffer, decides a quarter of a narrow LSB rightly in both signs at every corner (angle-range architecture, Verification). We ran the droop, offset and kickback decks with each set below and kept the cheapest set that meets this.

## Options compared

We compared three sets on the front end as it now stands, with the comparator after its kickback fix.

| set | options |
|---|---|
| A, the landed set | gear, trtol 1, reltol 1e-4, abstol 1e-13, vntol 1e-7, chgtol 1e-15 |
| B | gear, reltol 1e-4, abstol 1e-13, vntol 1e-7, chgtol 1e-15, default trtol, xtrtol 7 |
| C, B ten times tighter | gear, reltol 1e-5, abstol 1e-14, vntol 1e-8, chgtol 1e-16, default trtol, xtrtol 7 |

ngspice sets trtol to 1 in any deck that holds XSPICE devices, and says so in its log ("Reducing trtol to 1 for xspice 'A' devices"). The bridges and `d_cosim` of the control are such devices. The option `xtrtol` overrides this, so sets B and C run the co-simulated decks at the default trtol of 7 as well.

## Results (schematic)

Each run was made by `signoff sim` on a copy of the configuration that differs only in `[spice]`, with `--samples 0`, while other runs shared the machine (about eight at a time), so the CPU times compare only roughly. The offset deck converts zero input in the narrow range with the control co-simulated from its gate netlist. The kickback deck gives the smallest input that the comparator decides rightly in both signs, clocked through a kit `buf_2`, with inputs floating on 20 pF through 4 and 8 kOhm.

| bench, corner | A | B | C |
|---|---|---|---|
| droop at ff_hot (uV) | 11.1 | 11.0 | 10.5 |
| droop CPU (min) | 6.7 | 4.9 | 11.4 |
| offset at tt, code and `offset_mv` | 512, 0.1221 | 512, 0.1221 | 512, 0.1221 |
| offset CPU (min) | 3.8 | 2.9 | 6.7 |
| kickback at tt, ss_cold, ff_hot (uV) | 21.8, 8.6, 40.1 | 21.8, 8.6, 40.1 | 21.8, 8.6, 40.1 |

Set B moves droop by 0.5 uV against set C, where the rule allows 10 uV. The offset code is the same in all three. The comparator decides 61 uV, a quarter of a narrow LSB, rightly in both signs at every corner in all three sets, even with the unequal source impedances. The wrong small decisions that trtol 1 gave under the kit clock buffer's edge (design review, R13) belonged to the comparator before its kickback fix and no longer appear.

The droop figure rose from 1.8 uV to 11 uV with the kickback fix. The crossings note traces it to one of the deck's four cases, where the comparator sits in reset with a large input across its pair and the cascode nodes keep the difference while the top plates are sampled. With the switch drivers' long PMOS and the extracted comparator, the clean-clone sign-off run that the README records gave 3.4 uV. It stays far within the 100 uV limit.

## Chosen options

The configuration's `[spice]` options are set B: `method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-15 xtrtol=7`. It meets the rule and costs the least. The whole-frame decks and the logic deck set their own options ahead of `tran` (Whole-frame decks and the logic deck, below). Gear stays, because the earlier study found trapezoidal integration unreliable on the kit cells. The logic deck of the converter bench sets trtol 1 itself for the kit flip-flops, which took wrong states at some clock edges with trapezoidal integration and the default trtol (see the failure note on the logic in transient).

## Earlier study

Before the co-simulated benches, the droop deck at ff_hot gave 16.3 uV with ngspice's defaults (trap, reltol 1e-3), 1.5 uV at reltol 1e-4 with tighter abstol, vntol and chgtol, 1.6 uV ten times tighter, and 1.8 uV with gear and trtol 1. The defaults missed the rule by 15 uV and were dropped. Gmin at 1e-15 changed nothing, so the global gmin is left at its default.

## Not run

The seven-frame converter deck has not been run at ten times tighter tolerances. Set B was run on the converter deck at the three corners as part of the sign-off runs that the README records.

## Whole-frame decks and the logic deck

The co-simulated whole-frame decks (`converter.sp`, `agreement.sp`, `offset.sp`, `conversion.sp`, `auto_range.sp`) and the converter bench's logic deck set most of the CPU time of a CI run (design review, R23). Each now sets its own options in its `.control` block ahead of `tran`, and `[spice]` stays the set of the other benches. We held every choice to this study's rule at ten times tighter tolerances: every code the same, and every top-plate residual (the differential top-plate voltage 50 ns before each rising edge of `clkc`) within 10 uV. The logic deck must keep its energy within 2 % and pass its own frame check.

Every figure in this section is schematic with the extracted comparator, control co-simulated from its gate netlist, except the logic deck's, which are the flow's netlist on kit cells. K0, K1 and K7 are `signoff sim` runs of the converter bench, and O1 one of the offset deck. The other W, F, K and G runs were made by `ngspice -b` on copies of the decks that `signoff sim` wrote (the `conversion` deck at tt and ff_hot, the `converter` bench at tt and ff_hot), with only the options, the maximum step and the saved vectors changed. The conversion copies at ff_hot convert the centre of code 1021 in place of 682. `scripts/residuals.py` compares two runs' residuals and `scripts/frame_profile.py` counts a frame's time points by phase. One ngspice thread a run, while five to seven other runs shared the 8 cores, so CPU times compare only roughly. Iteration and time-point counts are exact.

### Profile

One wide frame of the conversion deck at tt (36.5 cycles, code 682), with `rusage all`:

| | W0, set B, maximum step 1 us | W6, chosen set |
|---|---|---|
| accepted, rejected time points | 11 490, 4 077 | 6 417, 2 166 |
| iterations | 56 703 | 36 250 |
| CPU (s), of which loading devices | 166, 116 (70 %) | 114, 83 (73 %) |
| start-up, 4.5 cycles (points) | 579 | 328 |
| sampling, a cycle (points) | 149 | 86 |
| first decision cycle, then each of the nine others (points) | 545, 727 to 760 | 306, 386 to 421 |
| last cycle, after the decisions (points) | 582 | 319 |

In a decision cycle the points gather in two places. About 270 lie within 25 ns of the rising clock edge, where the control's outputs step and the DACs switch, at steps of 5 to 30 ps, and about 280 within 500 ns of the falling edge, where the comparator regenerates over a few hundred ns. The rest follow the settling tail at growing steps. A sampling cycle holds the two clock edges and, with a 1 us maximum step, about 30 steps of 1 us. Loading devices takes 70 % of the time, so the cost follows the number of points and iterations.

### Whole-frame decks

The references are W1 (tt) and F1 (ff_hot), set C (`reltol=1e-4 abstol=1e-14 vntol=1e-8 chgtol=1e-16`, default trtol, maximum step 1 us). Set C is ten times tighter than the sets at reltol 1e-3, twenty times in reltol than those at 2e-3, and five times in reltol than those at 5e-4, whose own references are W8 and F5. Every run keeps gear and `xtrtol=7`.

| run | options changed from set B | maximum step | CPU (s) | iterations | points | code | largest residual difference from the reference (uV) |
|---|---|---|---|---|---|---|---|
| W0, tt | none | 1 us | 166 | 56 703 | 11 490 | 682 | 0.13 |
| W1, tt | set C | 1 us | 231 | 82 701 | 17 342 | 682 | reference |
| W2, tt | reltol 1e-3, abstol 1e-12, vntol 1e-6, chgtol 1e-14 | 1 us | 57 | 16 871 | 3 614 | 681 | 1917 |
| W3, tt | reltol 1e-3 | 1 us | 92 | 28 073 | 5 464 | 682 | 1.76 |
| W4, tt | reltol 1e-3, vntol 1e-6 | 1 us | 78 | 27 750 | 5 467 | 682 | 2.40 (against W0) |
| W5, tt | reltol 1e-3 | 5 us | 74 | 26 697 | 4 797 | 682 | 1.52 |
| W6, tt | reltol 5e-4 | 5 us | 116 | 36 250 | 6 417 | 682 | 1.27 (1.33 against W8) |
| W7, tt | reltol 2e-3 | 5 us | 47 | 21 375 | 3 679 | 682 | 4.52 |
| W8, tt | reltol 5e-5, abstol 1e-14, vntol 1e-8, chgtol 1e-16 | 1 us | 253 | 99 379 | 21 400 | 682 | 0.10 (W1 against W8) |
| F1, ff_hot | set C | 1 us | 212 | 77 962 | 16 667 | 1021 | reference |
| F5, ff_hot | reltol 5e-5, abstol 1e-14, vntol 1e-8, chgtol 1e-16 | 1 us | 260 | 94 004 | 20 439 | 1021 | 0.12 (F1 against F5) |
| F2, ff_hot | reltol 1e-3 | 5 us | 91 | 27 569 | 4 798 | 1021 | 1.77 |
| F3, ff_hot | reltol 2e-3 | 5 us | 53 | 21 343 | 3 709 | 1021 | 3.05 |
| F4, ff_hot | reltol 5e-4 | 5 us | 109 | 34 877 | 6 340 | 1021 | 1.85 (1.90 against F5) |

W2 took the ninth decision, a residual of -0.48 mV, with the wrong sign, so abstol, vntol and chgtol stay at set B. Reltol alone moved no single-frame code and no residual by more than 4.5 uV, and the maximum step of 5 us in place of 1 us removed about 650 points, mostly the 1 us steps of the quiet half cycles.

The seven frames of the converter deck are harder than one frame at `vcm`. K0 is `signoff sim` of the converter bench at tt with set B (codes 1023, 300, 1021, 2, 1021, 0, 2, every one exact). At ff_hot:

| run | options | CPU (s), seven frames | codes | error (LSB) | `vdd` and `refp_wide` power (nW) |
|---|---|---|---|---|---|
| K1, `signoff sim` | reltol 2e-3, 5 us | 313 | 1023, 299, 1021, 1, 1020, 0, 1 | 1 | 65.41, 15.89 |
| K1 at 1.62 V | reltol 2e-3, 5 us | 274 | 1023, 300, 1021, 2, 1023, 0, 3 | 2 | 35.93, 15.99 |
| K2 | reltol 2e-3, 1 us | 333 | 1023, 299, 1021, 1, 1018, 0, 1 | 3 | 68.17, 15.89 |
| K3 | reltol 1e-3, 5 us | 437 | 1023, 300, 1021, 2, 1022, 0, 2 | 1 | 65.21, 16.14 |
| K4, at 1.62 V | reltol 1e-3, 5 us | 410 | 1023, 300, 1021, 2, 1021, 0, 2 | 0 | 36.20, 16.25 |
| K5 | set B, 1 us | 1283 | 1023, 300, 1021, 2, 1021, 0, 2 | 0 | 65.35, 16.58 |
| K6 | reltol 5e-4, 5 us | 916 | 1023, 300, 1021, 2, 1021, 0, 2 | 0 | 71.11, 16.33 |

Reltol 2e-3 moved four codes at ff_hot and reltol 1e-3 one, the fifth frame (narrow, code 1021, common mode at `vcm` + 0.1 V, first frame after the range change). The maximum step did not cause it (K2 against K1). K5 and K6 also saved the top plates: over the 70 decisions of the seven frames the residuals of K6 lie within 2.0 uV of those of K5. The last two residuals of the fifth frame are +0.115 and -0.124 mV, so its code holds only while the comparator decides half a narrow LSB rightly. In the single frames reltol 1e-3 moved no residual by more than 1.8 uV, so the moved code comes from a decision, not from the residual, as the tool notes found for trtol 1 under the kit clock buffer. K3 saved no top plates, so which decision turned is not known. The `vdd` power of the second frame moved with reltol by up to 8.8 % (K6 against K5), though no row judges power at ff_hot.

K7 is `signoff sim` of the converter bench at tt with the chosen options of both decks (below): every code exact, and the power 117.97 nW (`vdd` 41.99, `refp_wide` 19.38, logic 56.60) against 118.43 nW in K0 (42.04, 19.68, 56.71). Its converter deck took 649 s against 1060 s in K0, its logic deck 658 s against 1619 s, and the bench 11.1 minutes of wall time against 27.1.

With the chosen options, K8 (`signoff sim` of the converter bench at ss_cold, and again at 1.62 V, which is the corner's own supply) gave every code exact in 663 and 643 s, and K9 (the same at ff_hot at 1.62 V) in 523 s. A1 (`signoff sim` of the agreement bench at tt) gave 858, 141, 900 and 173 on transistors and in the model, as before, its deck in 416 s and the bench in 10.4 minutes of wall time.

### Logic deck

The logic deck converts one frame on the flow's netlist at tt. Its reference is G4 (`reltol=1e-4 trtol=1 abstol=1e-14 vntol=1e-8 chgtol=1e-16`, maximum step 1 us), ten times tighter than G3 and twenty times in reltol than G5. G0 is the deck before this study, run by `signoff sim` beside K0. Every run keeps gear and trtol 1.

| run | reltol, abstol, vntol, chgtol | maximum step | CPU (s) | iterations | points | frame check | energy (nW over the frame) |
|---|---|---|---|---|---|---|---|
| G0 | 1e-4, 1e-13, 1e-7, 1e-15 | 1 us | 1619 | not printed | 35 369 | passes | 56.713 |
| G1 | 1e-3, 1e-12, 1e-6, 1e-14 | 5 us | 403 | 46 983 | 6 770 | fails, `smp` never falls | none |
| G2 | 1e-3, 1e-12, 1e-6, 1e-14 | 1 us | 403 | 47 839 | 7 504 | fails, `smp` never falls | none |
| G3 | 1e-3, 1e-13, 1e-7, 1e-15 | 5 us | 1027 | 80 286 | 14 463 | passes | 56.623 |
| G4 | 1e-4, 1e-14, 1e-8, 1e-16 | 1 us | 3498 | 310 316 | 66 796 | passes | 56.719 |
| G5 | 2e-3, 1e-13, 1e-7, 1e-15 | 5 us | 648 | 66 081 | 11 066 | passes | 56.598 |

In G1 and G2 the frame counter stuck after reset: looser abstol, vntol and chgtol let a kit flip-flop take a wrong state, as the default trtol did in the failure note on the logic in transient. They stay at set B. The points of the logic deck lie within 5 ns of each clock edge, about 470 after the rising and 280 after the falling edge in each cycle of G0, at steps of about 8 ps while the clock tree and the 47 flip-flops switch.

### Logic deck with the automatic range selection

The logic with the automatic range selection has 63 flip-flops and 348 cells in the flow's netlist (run F5 of the logic flow note) against 47 and 278 before. On that netlist the logic deck at reltol 2e-3 with bypass (the chosen set of B5) failed its frame check in `signoff sim` of the converter bench at tt: the frame counter skipped from cycle 9 to 20 and from 26 to 0, so `eoc` never rose. The same netlist in Icarus with the kit's functional models passed the whole logic bench, so the fault lay in the simulation, not in the netlist. We ran copies of the deck that the failed run wrote, with only the option line changed, one ngspice thread each beside two to five other runs (G6 to G9).

| run | options over the deck's set | CPU (s) | frame check | energy (nW over the frame) |
|---|---|---|---|---|
| G6 | reltol 2e-3, no bypass | 996 | fails, `eoc` never rises | none |
| G7 | reltol 1e-3, no bypass | 1016 | passes | 74.65 |
| G8, reference | reltol 1e-4, no bypass | 2253 | passes | 74.78 |
| G9 | reltol 1e-3, `bypass=1` | 773 | passes | 74.66 |

Bypass did not cause the failure (G6). At reltol 1e-3 the frame is right with and without bypass, and the energy lies within 0.17 % of G8, ten times tighter in reltol. The logic deck therefore takes reltol 1e-3 with bypass (G9). It costs about 1.6 times the CPU of the old netlist at 2e-3 (B5), 0.25 of it for the larger netlist and the rest for the tighter reltol.

### Device bypass

ngspice's `bypass` option skips a device's evaluation while its terminal voltages move by less than the tolerances allow. Since 70 % of a frame's time goes to loading devices, we tried it over the chosen set on copies of the runs above, with two to four other runs on the machine.

| run | copy of | options | CPU (s) | code | largest residual difference (uV) |
|---|---|---|---|---|---|
| B0 | W6, conversion at tt | chosen set | 71 | 682 | 1.33 against W8 |
| B1 | W6, conversion at tt | chosen set, `bypass=1` | 52 | 682 | 1.78 against W8 |
| B2 | F4, conversion at ff_hot, code 1021 | chosen set, `bypass=1` | 57 | 1021 | 9.61 against F5 |
| B3 | K6, converter at ff_hot, seven frames | chosen set, `bypass=1` | 310 | all exact | 14.33 against K5 |
| B4 | G5, logic deck at tt | chosen set, `bypass=1` | 341 | frame check passes | 56.618 nW, 0.18 % from G4 |

Bypass saved about a quarter of a frame's time. B0 and B1 ran side by side, and B0 shows that a frame of the chosen set takes 71 s with few other runs on the machine, against 116 s in W6 with six to eight. But bypass shifts every residual of a frame alike by 5 to 14 uV at ff_hot (B2, B3), a sampling error rather than a decision's, and B3 breaks the 10 uV rule at the narrow frame at code 1021, where the last residuals are 0.12 mV. No deck of the front end takes it. The logic deck kept its energy and its frame with it (B4), and has no residual to shift. Run side by side with G5, one thread each and no other run on the machine, it took 410 s against 529 s (B5 with bypass, B6 as G5, 56.618 and 56.598 nW, 0.18 % and 0.21 % from G4), so the logic deck takes bypass. B6 also shows that the logic deck at G5's options takes 8.8 minutes alone, not the 5.3 that the scaling below estimated.

### Offset deck

The offset samples run at tt only, and their frame converts zero input in the narrow range, far from the ends of the range where reltol 1e-3 turned a code at ff_hot (K3). We ran the deck at reltol 1e-3 with a 5 us maximum step, and at ten times tighter tolerances (`reltol=1e-4 abstol=1e-14 vntol=1e-8 chgtol=1e-16`, 1 us), each in the first six mismatch samples of the configuration through `signoff sim signoff/angle_range.toml offset --corner tt --samples 6` on a copy of the project that differs only in the deck's option line (runs O2 and O3, three runs of each at a time).

| run | options | `offset_mv` of samples 1 to 6 | analysis time a sample (s) |
|---|---|---|---|
| O2 | reltol 1e-3, 5 us | -2.3193, 0.8545, 0.3662, 0.8545, 1.0986, -1.0986 | 58 to 94 |
| O3 | ten times tighter, 1 us | -2.3193, 0.8545, 0.3662, 0.8545, 1.0986, -1.0986 | 205 to 226 |

Every code is the same. Copies of the first sample of each run with the top plates saved (O4 from O2, O5 from O3) agree within 0.91 uV at every residual, and the same code. The offset deck therefore runs at reltol 1e-3, the other whole-frame decks at 5e-4.

### Agreement deck at reltol 1e-3

The agreement levels sit 0.3 LSB from a code edge, so we tried the agreement deck at reltol 1e-3 too, through `signoff sim signoff/angle_range.toml agreement` at each corner on a copy of the project that differs only in the deck's option line (runs A2 at tt, A3 at ss_cold and A4 at ff_hot, three at a time). At tt and ss_cold every code matched the model. At ff_hot the narrow level at +94.90 mV gave 901 in place of the 900 that set B gave at every corner in the sign-off run C2, and the project's row `agreement_exact_narrow` failed. A code moved at 0.3 LSB from its edge, 73 uV in the narrow range, so reltol 1e-3 is not enough at ff_hot, and the agreement deck stays at 5e-4. At 5e-4 the same bench at ff_hot (run A5, `signoff sim`, the project as chosen) gave 858, 141, 900 and 173, every code equal to the model's.

### Automatic range deck

The automatic range deck (`auto_range.sp`) runs seven frames at tt only. Its last frame converts narrow code 300 after a wide frame, and its last residuals there are about 0.12 mV. We ran it first at reltol 2e-3 through `signoff sim` (run U0, commit 87ebff8), and then copies of the deck that U0 wrote, with only the option line, the maximum step and the saved vectors changed and the top plates saved (U1 to U5, one ngspice thread each, run side by side with two to six other runs on the machine). U5 holds set C, ten times tighter than reltol 1e-3.

| run | options over set B | maximum step | CPU (s) | points | codes | largest residual difference from U5 (uV) |
|---|---|---|---|---|---|---|
| U0, `signoff sim` | reltol 2e-3 | 5 us | 422 | not printed | 540, 470, 1023, 716, 500, 560, 301 | not saved |
| U1 | reltol 2e-3 | 5 us | 405 | 25 052 | 540, 470, 1023, 716, 500, 560, 301 | 7.39 |
| U4 | reltol 1e-3 | 5 us | 456 | 32 664 | 540, 470, 1023, 716, 500, 560, 300 | 3.50 |
| U2 | reltol 5e-4 | 5 us | 675 | 42 812 | 540, 470, 1023, 716, 500, 560, 300 | 4.03 |
| U3 | reltol 2e-4, abstol 1e-14, vntol 1e-8, chgtol 1e-16 | 1 us | 1148 | 94 383 | 540, 470, 1023, 716, 500, 560, 300 | 0.34 |
| U5, reference | set C: reltol 1e-4, abstol 1e-14, vntol 1e-8, chgtol 1e-16 | 1 us | 1435 | 115 357 | 540, 470, 1023, 716, 500, 560, 300 | reference |

At reltol 2e-3 the residual before the last decision of the narrow frame was +0.117 mV, within 5 uV of U5, and the comparator still decided the wrong way, so the code read 301 against 300. The rule held for every residual but not for the code, as at ff_hot in K1 and K3, where the comparator's regeneration and not the top plates moved. At reltol 1e-3 every code matched U5 and every residual lay within 3.50 uV of it, so the deck takes reltol 1e-3, as the offset deck, which also runs at tt only. It costs two thirds of the CPU of 5e-4 (U4 against U2).

### Chosen options

| deck | options in its `.control` block | maximum step |
|---|---|---|
| `converter.sp`, `agreement.sp`, `conversion.sp` | `klu reltol=5e-4` over set B, so gear, abstol 1e-13, vntol 1e-7, chgtol 1e-15 and xtrtol 7 | 5 us |
| `offset.sp`, `auto_range.sp` | `klu reltol=1e-3` over set B | 5 us |
| `logic_power.sp` | `method=gear reltol=1e-3 trtol=1 abstol=1e-13 vntol=1e-7 chgtol=1e-15 klu bypass=1` | 5 us |

The whole-frame decks set only KLU and reltol over set B of `[spice]`, which the header of every run holds. Runs of the conversion deck at tt and the offset deck at tt with this line and with the whole set written out in the deck as at commit 52dc442 (`signoff sim`, run side by side) wrote byte-identical waveforms, code 682 and `offset_mv` 0.1221.

The converter, agreement and conversion decks take reltol 5e-4, the largest tried that kept every code of the converter deck at ff_hot (K6), and the offset deck 1e-3 (Offset deck). Reltol 1e-3 costs about a third less but turned the fifth frame's code there (K3). Against the ten times tighter reference W8 (`reltol=5e-5 abstol=1e-14 vntol=1e-8 chgtol=1e-16`, 1 us) the conversion frame at tt keeps its code and every residual within 1.33 uV, and against F5 the frame near full scale at ff_hot within 1.90 uV (F4). One frame now takes 1.6 to 1.9 CPU minutes while six to eight runs share the machine (W6, F4, and the offset deck by `signoff sim` at tt, run O1, 97 s with `offset_mv` 0.1221 as before), against about 2.8 with set B (W0). That misses the aim of 1.5 minutes. Reltol 1e-3 would meet it (W5, F2) but moves a code, and the rule comes first.

The logic deck took reltol 2e-3 with trtol 1, and device bypass (B5), until the automatic range selection. Its frame check passed and its energy was within 0.2 % of G0 and 0.21 % of the reference G4, at 40 % of G0's CPU time under the same load. On the logic with the automatic range selection it takes reltol 1e-3 with bypass (G9, Logic deck with the automatic range selection). Abstol, vntol and chgtol stay, because ten times looser they stuck the counter (G1, G2).

Both keep the bench clock with its four breakpoints a cycle, the pre-roll of reset and 4.5 cycles, the input steps and the saved vectors as they were. The clock's edges are where the points are (Profile), and the kit cells need them listed (failure note on the logic in transient). The pre-roll holds about 5 % of a frame's points. The saved vectors are those that the measurements read.

The configuration's `minutes` are about twice the time that a run should now take while CI runs, scaled from the clean-clone run C2 of the README by the CPU ratios of these runs against set B (0.70 for a frame, 0.41 for the logic deck). `converter` is 35: its decks took 11 to 15 minutes here (K6, K7) and should take about 17 while CI runs. `agreement` is 28: about 8 minutes for its deck and 6 for the model's block decks. `offset` and `conversion` are 5 each, about 2 minutes. A 2-core machine runs two at a time, each nearer its time alone, which is shorter.

### Not run

The seven-frame converter deck was not run at ten times tighter tolerances. With the chosen set it ran at tt, ss_cold, ff_hot and ff_hot at 1.62 V (K7, K8, K6, K9), and the agreement deck at tt only (A1). The code check rests on those runs, on K5 at set B and on the single frames. The offset samples were run in six of the 30 samples (O2, O3). No run was made alone, so the CPU times alone (the aims of 1.1 minutes a frame and 8 minutes for the logic deck) were not measured. Scaled by G5 against G0 from the 13 minutes that the logic deck took alone before, it should take about 5.3 minutes alone, and about 13 while CI runs. The clean-clone CI run C3 (README, CPU time), with about eight runs on the 8 cores, then gave 11.7 minutes of analysis for the converter deck at tt and 11.1 for the logic deck beside it, 10.0 to 12.0 for the converter deck at the other corners, 7.1 to 7.4 for the agreement deck and 0.9 to 1.5 for an offset sample at reltol 1e-3, every row met. The logic deck missed the 8-minute aim for one run there. With device bypass it took 8.2 minutes in the next clean-clone run, C4, and 6.8 alone (B5).

## Block decks

We chose the options of the droop, droop-frame and kickback decks by what each figure needs and held each choice to the rule above at ten times tighter tolerances: droop within 10 uV, and every trip point of the kickback deck and its smallest rightly decided input within one bisection step. Each deck sets its own options in its `.control` block ahead of `tran`, over set B of the configuration, which stays as it is. Every run below simulates the comparator as extracted from its layout, so droop figures are schematic with the extracted comparator and kickback figures are extracted (the comparator and its kit clock buffer alone). Runs marked `signoff sim` went through the bench. Runs marked copy are ngspice on the deck that a `signoff sim` run wrote, with only the option line, the `tran` line or the bisection changed. Runs D0, K0 and M0 were made on a copy of the project as it stood before these changes, with `rusage time` added to its kickback deck. Four to eight other runs shared the 8 cores throughout. CPU minutes are the analysis time that `rusage time` prints.

### Droop

The decks as changed for the design review's R21 drive every control through a kit `buf_2` on `vdd`, from sources with 1 ns edges, and carry the top level's estimated wire loads. The range selector has its break-before-make enables (failure note on the range selector pairs). The deck has four cases, and the figure is the largest.

| run | deck | options over set B | ff_hot, cases 0 to 3 (uV) | ff_hot, figure (uV) | CPU (min) |
|---|---|---|---|---|---|
| D0, `signoff sim` | before, 1 kOhm and 5 ns edges, earlier selector | none | 2.2, 1.7, 3.4, 1.7 | 3.4 | 4.98 |
| D1, `signoff sim` | as changed | KLU | 2.2, 1.8, 3.9, 1.9 | 3.9 | 4.78 |
| D2, copy of D1 | as changed | KLU, step cap 5 us in place of 1 us | 2.2, 1.8, 3.9, 1.9 | 3.9 | 4.75 |
| D3, copy of D1 | as changed | KLU, reltol 1e-3 | 8.4, 1.9, 5.9, 2.1 | 8.4 | 2.58 |
| D4, copy of D1 | as changed | D3 ten times tighter: KLU, reltol 1e-4, abstol 1e-14, vntol 1e-8, chgtol 1e-16 | 1.9, 1.6, 2.9, 1.4 | 2.9 | 6.45 |
| D5, `signoff sim` | as changed | KLU, reltol 1e-3 (chosen) | 8.4, 1.9, 5.9, 2.1 | 8.4 | 2.32 |

At ff_hot with vdd = 1.62 V the same decks gave the following.

| run | options over set B | cases 0 to 3 (uV) | figure (uV) | CPU (min) |
|---|---|---|---|---|
| D0, `signoff sim` | none | 1.7, 1.9, 4.0, 2.0 | 4.0 | 4.93 |
| D1, `signoff sim` | KLU | 2.1, 1.6, 4.1, 2.2 | 4.1 | 4.41 |
| D5, `signoff sim` | KLU, reltol 1e-3 (chosen) | 1.1, 0.9, 5.7, 3.0 | 5.7 | 1.95 |
| D6, copy of D5 | ten times tighter, as D4 | 1.3, 1.6, 3.8, 1.8 | 3.8 | 7.56 |

A step cap five times longer changed no figure and no minute, so the time goes to the control edges, not to the quiet stretches between them. Reltol 1e-3 halves the cost. Against its ten-times-tighter run it moves the largest case by 6.5 uV and the figure by 5.5 uV at ff_hot, and the figure by 1.9 uV at 1.62 V, within the 10 uV of the rule, and the figure stays at a twelfth of the 100 uV limit. The droop and droop-frame decks therefore run with `option klu reltol=1e-3`, typed out by `benches/droop_deck.py`. The kit buffers with their fast edges added about as much as KLU saved (D0 against D1).

### Kickback

The landed deck bisected 14 times from +-3 mV, a resolution of 0.37 uV, with each `tran` capped at its 20 ns print step. Its figure is the largest trip-point shift plus two resolutions. The figures at the corners, at the crossings (crossings note, run X9) and at the edges of the common-mode window lie within 55 uV, and the comparator's own trip points at the corners within 5 uV, so the search now starts at +-1 mV and bisects 12 times, a resolution of 0.49 uV, 125 times finer than the 61 uV limit, and a trip point at the end of the range still voids the figures. The runs below are at ff_hot with the comparator's inputs at 1.0 V, the case with the largest figure.

| run | bisection | step cap | options over set B | own trip points, + and - first (uV) | shifts, 4k/8k +, 4k/8k -, 8k/4k +, 8k/4k - (uV) | figure (uV) | CPU (min) |
|---|---|---|---|---|---|---|---|
| K0, `signoff sim` | 14 from +-3 mV | 20 ns | KLU | -2.01, -2.38 | -53.10, -52.73, 52.73, 52.73 | 53.83 | 1.65 |
| K1, copy of K0 | 11 from +-1 mV | 20 ns | KLU | -2.44, -2.44 | -52.73, -52.73, 53.71, 52.73 | 55.66 | 1.35 |
| K2, copy of K0 | 11 from +-1 mV | 200 ns | KLU | -2.44, -2.44 | -52.73, -52.73, 53.71, 52.73 | 55.66 | 0.73 |
| K3, copy of K0 | 12 from +-1 mV | 200 ns | KLU (chosen) | -2.20, -2.20 | -52.73, -53.22, 53.22, 52.73 | 54.20 | 0.79 |
| K4, copy of K0 | 12 from +-1 mV | 20 ns | K3 ten times tighter: KLU, reltol 1e-5, abstol 1e-14, vntol 1e-8, chgtol 1e-16 | -1.71, -2.20 | -53.22, -52.73, 52.73, 52.73 | 54.20 | 2.75 |

The step cap of 200 ns changed no trip point against 20 ns (K1 against K2) and halved the cost. Against K4, which is ten times tighter and keeps the 20 ns cap, every trip point of K3 is within one bisection step (0.49 uV) and the figure is the same. At tt the same comparison (run K6, a copy of the K5 run at tt below, ten times tighter with the 20 ns cap, 4.47 minutes) gave own trip points of -0.24 and -0.73 uV against -0.73 and -0.73, every shift within one step, and the same figure, 25.88 uV. Eleven steps would have cost 0.06 minutes less and lifted the figure by 1.5 uV through the coarser resolution, so the deck keeps twelve. Through the bench (run K5, `signoff sim`, the deck as chosen) the kickback rows gave the following.

| row | corner | K0 (uV) | K5 (uV) | K0 CPU (min) | K5 CPU (min) |
|---|---|---|---|---|---|
| `kickback` | tt | 25.27 | 25.88 | 1.68 | 0.92 |
| `kickback` | ss_cold | 10.62 | 10.74 | 1.63 | 0.89 |
| `kickback` | ff_hot | 45.04 | 45.41 | 1.72 | 0.78 |
| `kickback_low_supply` | ff_hot at 1.62 V | 28.20 | 28.32 | 1.64 | 0.69 |
| `kickback_inputs_0v8` | ff_hot, inputs at 0.8 V | 36.99 | 37.11 | 1.73 | 0.77 |
| `kickback_inputs_1v0` | ff_hot, inputs at 1.0 V | 53.83 | 54.20 | 1.65 | 0.84 |

### Model block decks at a corner

The model's five block decks at tt, from `signoff sim` of the `model` bench with `--samples 0` (run M0 on the decks before these changes, M1 after), each deck's wall time from its log's timestamps, one deck at a time on one thread. The caps and comparator noise decks did not change.

| deck | M0 (min) | M1 (min) |
|---|---|---|
| `cdac_caps` | 0.01 | 0.01 |
| `attenuation` | 0.14 | 0.20 |
| `comparator_noise` | 0.27 | 0.28 |
| `kickback` | 1.61 | 0.79 |
| `droop_frame` | 1.03 | 0.61 |
| all five | 3.05 | 1.89 |

The whole `signoff sim` of M1 took 1.89 CPU minutes (`time`, user). CPU time varies with the load on the machine: the same droop-frame deck at tt took 0.58 minutes of analysis in M1 and 1.09 minutes in the `agreement` bench at tt a quarter of an hour later (`signoff sim`, about eight runs on the machine), with the same figure, so the minutes here compare only roughly. The model's figures at tt, M0 then M1 (model, with the block decks above): decision error 24.54 and 24.90 uV, signed droop -1.6 and -2.9 uV, wide SNDR 60.507 and 60.499 dB, narrow SNDR 56.934 and 56.903 dB, with the capacitor, attenuation, noise and offset figures unchanged.
