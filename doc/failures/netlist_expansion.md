# Whole-converter runs dominated by netlist expansion

## What failed
A six-cycle converter run took 3.7 minutes, which put one frame near 20 CPU minutes.

## Cause
Two things. First, ngspice took the 50 ns print step as its largest time step, so every idle half cycle cost 300 points. Second, ngspice's subcircuit and parameter expansion grows faster than linearly with the number of kit MOSFET instances: 600 took 4 s, 1,200 took 16 s and 2,400 took 100 s. The converter holds about 3,300, so its expansion alone takes about 140 s, and the 160 cells of the logic hold 1,518 of them.

## Fix
The benches set a 1 us largest step, and the PWL sources put breakpoints at every edge. The expansion time is a fixed cost of each run, so the converter bench stays at four frames and the offset bench at one.

## Later fix
With the options that the logic needs (gear, trtol 1), one offset frame with the logic on kit cells took 35.5 CPU minutes at tt and each run held 1.7 GB. The whole-frame benches now co-simulate the control from its gate netlist (see the note on the co-simulated control), which leaves 916 MOSFETs (670 in the front end, 246 in the boundary cells) and the 2,048 capacitor units in the transient. The logic on kit cells runs alone, one frame at tt, for its power.
