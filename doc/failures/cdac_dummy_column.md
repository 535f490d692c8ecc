# Dummy column's top contact beyond its plate

## What failed
The first drawing with the side dummy columns on one metal3 plate failed DRC in the top dummy row of both columns: via3 not enclosed by metal3 (KLayout via3.4_a), metal3 spacing and minimum area (Magic met3.2, met3.3d, met3.6), and MiM cap spacing to unrelated metal3 (Magic capm.11, 18 places). LVS found the two top plates of those dummies unconnected (`signoff run signoff/cdac.toml --only drawn`, before the fix).

## Cause
Each side dummy reaches the shared metal3 plate through a via3 0.5 um above its capm. The plate ended 0.14 um above the top row's capm, as the other dummies' plates do, so that via3 stood outside it on a stray metal3 pad.

## Fix
The side columns' plate now runs to 3.9 um above the top row's capm origin, past that via3, and the rails and trunks end at the same height. The next run passed DRC and LVS (run A1 of the capacitor array note).
