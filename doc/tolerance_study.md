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
