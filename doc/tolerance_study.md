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

The configuration's `[spice]` options are set B: `method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-15 xtrtol=7`. It meets the rule and costs the least. Gear stays, because the earlier study found trapezoidal integration unreliable on the kit cells. The logic deck of the converter bench sets trtol 1 itself for the kit flip-flops, which took wrong states at some clock edges with trapezoidal integration and the default trtol (see the failure note on the logic in transient).

## Earlier study

Before the co-simulated benches, the droop deck at ff_hot gave 16.3 uV with ngspice's defaults (trap, reltol 1e-3), 1.5 uV at reltol 1e-4 with tighter abstol, vntol and chgtol, 1.6 uV ten times tighter, and 1.8 uV with gear and trtol 1. The defaults missed the rule by 15 uV and were dropped. Gmin at 1e-15 changed nothing, so the global gmin is left at its default.

## Not run

The seven-frame converter deck has not been run at ten times tighter tolerances. Set B was run on the converter deck at the three corners as part of the sign-off runs that the README records.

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
