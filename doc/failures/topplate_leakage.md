# Top-plate switch leakage at low supply

## What failed
The first top-plate switch was a transmission gate at the top plate. At ff, 70 C and 1.62 V it leaked 1 nA with the top plate at 1.4 V, which is ten thousand times the droop budget of 1.5 pA a side.

## Cause
An off PMOS has its gate at `vdd`. At 1.62 V supply and a 1.4 V top plate it keeps only 0.22 V of reverse gate drive, and a `pfet_01v8_lvt` of L = 0.35 um leaks about 0.4 nA a um there.

## Fix
We made the switch NMOS-only. Its gate sits at least 0.4 V below its source at any supply, and the leakage fell to 0.24 pA, almost flat with voltage and so common mode (`topplate_leak` deck at ff_hot, schematic). The switch passes only `vcm`, which is all it needs.
