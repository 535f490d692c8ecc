# Comparator kickback through unequal DAC impedances

## What failed
At tt with the control co-simulated, inputs at the centres of codes within a few codes of either end came out one code outward in both ranges. Mid-scale codes were exact. The comparator decided residuals of 0.48 mV (wide) and 0.12 mV (narrow) wrongly, at every simulator tolerance that was tried (design review, Review of the first landing, R11).

## Cause
Near either end of the range one DAC side has its bottom plates mostly on `refp` and the other on `refn`. The two sides then return a common-mode current from the comparator's inputs through different resistance. An AC run of the front end with equal currents into both top plates gave a differential response of 2.09 kOhm (wide) and 0.85 kOhm (narrow) at 1 MHz at tt, 1.25 and -1.69 kOhm at ss_cold, and 0.76 and 0.16 kOhm at ff_hot.

The landed comparator sent two common-mode currents into its inputs during a decision:

- When `clkc` rose, the tail fell by 0.4 V in about 10 ns, from where the pair's leakage had left it in reset to its operating point. The pair's turn-on charge drew about 1.7 uA from each input.
- While `dip` and `din` fell, the pair's gate-drain overlap drew a steady 136 nA (tt) to 190 nA (ff_hot) for the whole integration.

Through 4 and 8 kOhm the second current alone holds the inputs 0.5 mV apart for the whole integration. The tail step adds a few millivolts for 10 ns. Both are physical. The trip point was the same at reltol 1e-5 with tighter abstol, vntol and chgtol (743.2 against 742.5 uV at tt).

## Fix
We kept the pair's charge away from the integration in three ways.

- A precharge delay. `dip` and `din` stay precharged until `clkd`, a copy of `clkc` whose rising edge is delayed by a long stack of four nfets on a MOS capacitor (112 ns at tt). The tail settles in about 30 ns, so its step is over before integration starts. Reset is not delayed.
- Cascodes with their gates on `vdd` between the pair and the integration nodes. They hold the pair's drains while `dip` and `din` fall from `vdd`.
- A slower ramp with less overlap. The pair is 16/2 in place of 32/1 (same area and matching, half the overlap), the tail limit is a stack of three 0.42/8 devices, and the integration capacitors are 8 x 8 um in place of 6 x 6 um. The larger capacitors also lower the noise.

The table gives the trip point of the kickback deck (inputs floating on 20 pF through 4 and 8 kOhm, `clkc` through a kit `buf_2`, worst of both orientations) for the landed circuit, the steps that were tried and the fix. All are schematic runs of the kickback deck under each corner's header, with the noise from the `comparator_noise` deck with integration timed from `clkd`.

| circuit | trip tt (uV) | trip ss_cold (uV) | trip ff_hot (uV) | noise tt / ff_hot (uV rms) |
|---|---|---|---|---|
| landed | 743 | 24 | 996 | 90 / 98 |
| precharge delay only | 515 | 344 | 709 | |
| tail limit of 0.42/40 only | 25 | run stopped on a singular matrix | 50 | |
| cascodes only | 43 | 14 | 790 | |
| delay, 8/4 pair, cascodes | 34 | 2 | 74 | 118 / 133 |
| delay, 16/2 pair, cascodes, tail stack of 3 | 36 | 5 | 66 | 101 / 112 |
| fix: as above, 8 x 8 um capacitors, longer delay | 21.4 | 8.2 | 39.7 | 82 / 92 |

A longer tail limit alone helped at tt and ff_hot, but its ss_cold run stopped on a singular matrix and we did not pursue it. Cascodes alone left the tail step, which grew at ff_hot. The kickback row now holds the comparator to a quarter of a narrow LSB (61 uV) with twice the largest imbalance that the DAC presents, and the converter bench converts codes 1021 and 2 in both ranges.

The fix costs energy: 3.14 pJ a decision at tt against 1.62 pJ, about 15 nW more at tt.
