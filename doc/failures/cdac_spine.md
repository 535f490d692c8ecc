# Top-plate spine beside the first column

## What failed
The first drawing of the capacitor array joined the row straps with two met4 spines, one in the gap between the left dummy column and column 0 and one between column 31 and the right dummy column. Its extracted wiring from the top plate was 0.740 fF a unit for most units but 0.877 fF for the units of columns 0 and 31 (D2, a copy of the drawing without its buses, each unit's bottom plate its own net). Those columns held bit 7 in every second row pair, so bit 7 carried 2.6 fF too much, and the systematic DNL of the extracted array came to 0.161 LSB at code 895 (D1), against the budget of 0.1.

## Cause
A spine runs along the side of the metal3 plates of the next column, 0.3 um from their edges, and adds its fringe to those units alone. The placement spreads each bit evenly over the columns except at the edges, where bit 7 stands, so the extra capacitance fell on one bit.

## Fix
The straps now cross both dummy columns and end on one spine beyond the right dummy column. The dummies of the side columns share a metal3 plate on `vss`, and each dummy's top plate reaches it through a met4 patch above the strap. Every unit of columns 0 and 31 now has a dummy under the strap beside it, as the inner units have a unit. After the fix each bit takes 0.739 to 0.751 fF a unit from the top plate (A1).

## Runs
- D1: the first drawing under `signoff run signoff/cdac.toml --only drawn`, DRC and LVS clean, and the model's DNL on its extracted bit capacitances with a 19.857 fF MIM unit.
- D2: Magic run in a scratch folder with the extraction commands of signoff's script, on copies of the first drawing without buses, without spines or without straps.
