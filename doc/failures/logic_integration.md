# Kit flip-flops miscounted in transient

## What failed
The synthesised frame counter on kit cells skipped or stuck at some clock edges in ngspice, while the same gate netlist ran right in Icarus. The first whole-converter run at tt converted no frame: `smp_top` fell after 24 and 25 cycles instead of once a frame.

## Cause
With trapezoidal integration, reltol of 1e-3 and trtol of 7, a flip-flop output could flip at an edge before the cell's internal clock had moved. ngspice also stepped 15 to 120 ns over the 5 ns edges of a PULSE clock, or of a repeated PWL, at the 30.5 us period.

## Fix
The simulator options are `method=gear reltol=1e-4 trtol=1` (with the tolerances of the tolerance study), and every bench clock is an explicit PWL that lists each edge, typed out by `benches/clock.py`. Gear alone, reltol alone and trtol alone each still failed. A 40-cycle run of the logic then passed twice at tt.
