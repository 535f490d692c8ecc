# Range selector pairs conducting together

## What failed
At each range change both pairs of the range selector conducted for a moment and joined `refp_wide` to `refp_narrow` and `refn_wide` to `refn_narrow` (design review, R22). The range-change case of the `switch_drive` deck, which changes `narrow` both ways on a selector whose references each come through 1 kOhm with 10 pF at the pin, measured up to 2.84 uA between the pairs at tt and 4.62 uA at ff_hot (`range_cross_ua`, schematic, `signoff sim` of the deck before the fix). The bench's references hid it in the converter benches, but an on-chip reference shared with other blocks would take the glitch.

## Cause
One inverter pair buffered `narrow`. Its first stage drove the wide pair's NMOS and the narrow pair's PMOS, and its second stage drove the other two gates an inverter delay later. So at either edge one device of the pair that was turning on conducted before the device of the other pair that was turning off had stopped.

## Fix
Each pair now has its own enable: a NOR gate and two inverters, whose first inverter drives the pair's PMOS and whose second drives its NMOS. The wide pair's NOR takes `narrow` and the narrow pair's NMOS gate, and the narrow pair's NOR takes the inverted `narrow` and the wide pair's NMOS gate. The NMOS gate is the last stage of each chain, so a pair turns on only after both devices of the other pair are off. The new gates are sized as the other drivers: PMOS of 0.42/0.5 um for leakage, NMOS at minimum.

| figure (`switch_drive`, schematic) | tt, before | tt, after | ff_hot, before | ff_hot, after |
|---|---|---|---|---|
| `range_cross_ua` | 2.84 | 0.053 | 4.62 | 0.110 |
| `settle_range_ns` | 2.7 | 3.1 | 2.2 | 2.5 |
| `charge_range_fc` | 47.3 | 77.5 | 57.3 | 92.2 |
| `charge_range_inputs_fc` | 3.1 | 6.3 | 2.6 | 5.7 |

What remains is displacement current through the off pair's capacitance. At ff_hot its largest point lies 1.4 ns after `narrow` rises, where the wide pair's gates already sit at 0 and 1.85 V and the narrow pair's PMOS gate is falling through 1.55 V (a copy of the deck's run with those gates printed). The selector moves only when the range changes, so its larger gate charge costs no measurable power. Its larger driver raises its leakage at ff_hot from 0.0077 to 0.035 nA with the wide pair selected and to 0.030 nA with the narrow pair, and the front end's in conversion from 0.622 to 0.649 nA (`leakage` deck, schematic with the extracted comparator, `signoff sim` before and after). The `switch_ron` row is unchanged at 11.25 kOhm at ss_cold, with the selector paths at 5.11 kOhm.
