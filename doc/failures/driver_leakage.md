# Switch driver leakage at the fast, hot corner

## What failed
At ff_hot the front end drew about 138 nA from `vdd` between clock edges while sampling, and the converter bench gave 391.8 nW of `vdd` power there against 23.8 nW at tt. The `leakage` deck put the front end at 242.7 nA in the conversion state, and 22 bit switches took 237 nA of it.

## Cause
Every driver of the bit switch, the range selector and the top-plate switch was a regular device of minimum size (W/L = 0.42/0.15 um). The kit's `pfet_01v8` loses much of its threshold at its minimum length, and at ff_hot an off device of that size leaks 1.95 nA. A bit switch has three off PMOS while sampling and six while it holds a reference, so it leaked 5.9 to 11.7 nA. An off `nfet_01v8` of the same size leaks only 6 pA.

A DC operating point of single devices (W = 0.42 um, |VGS| = 0, |VDS| = 1.98 V, ff_hot, run outside the benches and not kept) gave the following off currents.

| L (um) | pfet_01v8 | nfet_01v8 |
|---|---|---|
| 0.15 | 1.95 nA | 6.3 pA |
| 0.18 | 293 pA | 2.4 pA |
| 0.25 | 14.8 pA | 8.3 pA |
| 0.35 | 0.45 pA | 5.4 pA |
| 0.5 | 0.018 pA | 2.5 pA |
| 1 | 0.002 pA | 1.9 pA |

## Fix
We gave every PMOS of the drivers L = 0.5 um and kept W = 0.42 um. The NMOS stay at minimum size, because their off current is a few pA at any length and a longer gate only adds charge. The front end's leakage in conversion fell from 242.7 nA to 0.62 nA at ff_hot, and from 1.80 nA to 0.055 nA at tt (`leakage` deck, schematic).

The drivers need no speed at a 32.768 kHz clock. The slowest switch gate now settles to 1% of `vdd` in 3.6 ns at ss_cold, against 15 us of half cycle, and the gate charge of the front end rose from 1.19 to 1.55 pC a frame at tt, which is 0.65 nW (`switch_drive` deck, schematic).
