# Systematic offset of the first comparator layout

## What failed
The first drawing of the comparator that passed DRC and LVS read 0.35 mV of offset at tt without mismatch on its extracted netlist (`comparator_noise` deck under `signoff run signoff/comparator.toml`), against below 0.001 mV on the schematic. A first fix brought this to 0.098, 0.034 and 0.171 mV at tt, ss_cold and ff_hot. At ff_hot that is more than the 122 uV, half a narrow LSB, that moves a code whose input sits at the centre of the code. The converter bench at ff_hot with that drawing (`signoff sim`) gave narrow codes 1020 and 1 for inputs at the centres of 1021 and 2. With the matched drawing the clean-clone sign-off run gave every code right at every corner.

## Cause
The A B B A row puts both drain strips of `xm1` at the ends of the row and the one drain strip of `xm2` in the middle, so `dap` carried twice the junction of `dan`. The two outer straps of `dap` and the met2 bar that joins them added 2.8 fF of wiring that `dan` did not have. `lp` and `clkd` crossed only one of the `dip` and `din` trunks, and the met3 plate under the capacitors reached further past `xcn` than past `xcp`, which left `din` 0.3 fF above `dip`.

The first fix made the centre strip twice as wide. That gave `dan` the junction area of the two end strips of `dap` but not their field edge, so `dap` kept 16 um more junction perimeter, about 1.4 fF at zero bias, and its bar still carried 1.1 fF more wiring than that of `dan`. The kit's Magic extraction also couples wires up to 8 um apart. The clock inverter and the `clkx` trunk on the left and the SR latch on the right therefore loaded `dip` and `din` unequally, and `lp` reached the SR latch on met2 over its gates while `ln` ran over its n devices, which left `lp` 0.44 fF below `ln`.

With a capacitor added to the extracted netlist, the offset at tt moves by 0.08 mV a fF at `dap` or `dan`, by 0.25 mV a fF at `dip` or `din` and by 0.04 mV a fF at `lp` or `ln`.

## Fix
The pair now lies on two diffusions mirrored about the axis, each with one finger of `xm1` and one of `xm2` around a tail strip, and a dummy lies between them as well as at each end. Every drain is an end strip with the same junction, and every drain strip faces `vss` li on its outer side. `dap` and `dan` join their strips on two met2 bars between two `vss` shields and rise to the cascodes on met1 at the same distance from the axis. Each bar and each riser crosses the other node once, and the `dan` bar runs 0.3 um further at each end to make up for the tap columns beside the outer strips. Two `vss` lines on met3 1 um outside the `dip` and `din` trunks screen them alike. `lp` and `ln` reach the SR latch on two met4 tracks of the same length that swap on the axis, and a dummy drop on `ln` mirrors that of `lp`.

The extracted wiring is now 5.77 and 5.77 fF on `dap` and `dan`, 11.96 and 11.98 fF on `dip` and `din` and 8.78 and 8.74 fF on `lp` and `ln`. The offset is -0.005, -0.002 and -0.007 mV at tt, ss_cold and ff_hot (extracted, `signoff run signoff/comparator.toml`).
