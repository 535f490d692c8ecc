# Strap fringe on the outer buses

## What failed
With the spines moved, the capacitor array's buses still took capacitance from the top plate: 3.36 fF on bit 9, 0.58 fF on bit 8, 0.35 fF on bit 4 and 0.04 fF on bit 0, against almost nothing on bits 7 to 5 (D2, the drawing without spines against the same drawing without buses). With buses in one row only, each band's first bus took 104 to 109 aF, its last bus 34 to 59 aF except in row 0, which has no strap below it, and the buses between them less than 14 aF. Bit 9 is the first bus of every band, and bit 8, bit 4 or bit 0 is the last, so the total did not follow the bits' weights. With the spines beside the end columns as well, the systematic DNL was 0.161 LSB (D1), and 0.116 LSB at code 511 with the spines removed and the buses unchanged.

## Cause
The buses lie under a metal2 strip on `vss`, and no shape of the top plate lies above a band. But Magic gives the fringe of a met4 edge to the nearest metal1 on that side within its 8 um halo, through the metal2 and metal3 between. The strap of a row is 1.1 um from the first bus of the band below it, and the strap of the row below faces the last bus of that band. The extraction is what the benches simulate, so the figure counts whether or not the field would reach a shielded bus.

## Fix
A metal1 guard on `vss` now runs above the first slot and below the last slot of every band, across the whole array, and a metal1 bar joins them on the right. The slots moved 0.26 um down and the y pitch grew from 7.2 to 7.4 um to make room. With the guards, the buses of the scratch copy took under 2 aF in all (D2), and the array's systematic DNL is 0.013 LSB (A2).

## Runs
- D1: the first drawing under `signoff run signoff/cdac.toml --only drawn`, and the model's DNL on its extracted bit capacitances.
- D2: Magic run in a scratch folder with the extraction commands of signoff's script, on copies without spines, with buses in one row only, and with guards.
- A2: `signoff sim signoff/cdac.toml model --corner tt,ss_cold,ff_hot --samples 0`.
