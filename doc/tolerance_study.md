# Tolerance study

The droop limit (100 uV) and the narrow half LSB (122 uV) lie far below ngspice's default tolerances, which allow 0.9 mV on a 0.9 V node and 1 pA of current error. We ran the droop deck at ff_hot with each set of options below and kept the first set whose result moved by less than 10 uV when every tolerance was made ten times tighter.

## Droop deck at ff_hot (schematic)

| options | droop_uv | CPU |
|---|---|---|
| ngspice defaults (trap, reltol 1e-3, abstol 1e-12, vntol 1e-6, chgtol 1e-14) | 16.3 | about 2 min |
| reltol 1e-4, abstol 1e-13, vntol 1e-7, chgtol 1e-15 | 1.5 | not recorded |
| the same with gmin 1e-15 | 1.5 | not recorded |
| reltol 1e-5, abstol 1e-14, vntol 1e-8, chgtol 1e-16 | 1.6 | not recorded |
| chosen set: gear, trtol 1, reltol 1e-4, abstol 1e-13, vntol 1e-7, chgtol 1e-15 | 1.8 | 8.9 min |

The defaults miss the rule by 15 uV, so they were dropped. The set with reltol 1e-4 agrees with the set ten times tighter within 0.1 uV. Gmin at 1e-15 changes nothing here, so the global gmin is left at its default.

## Offset deck at tt (schematic, control co-simulated)

The one-frame offset deck converts zero input in the narrow range with the control co-simulated from its gate netlist, without mismatch. Its code must not move when every tolerance is made ten times tighter.

| options | code | offset_mv | CPU |
|---|---|---|---|
| chosen set (below) | 512 | 0.1221 | 5.7 min |
| gear, trtol 1, reltol 1e-5, abstol 1e-14, vntol 1e-8, chgtol 1e-16 | 512 | 0.1221 | 17.5 min |

Both runs used SPARSE and were made by `signoff sim` with `--samples 0`.

## Chosen options

The configuration's `[spice]` options are `method=gear reltol=1e-4 trtol=1 abstol=1e-13 vntol=1e-7 chgtol=1e-15`. Gear integration and trtol 1 are there for the kit flip-flops of the SAR logic, which took wrong states at some clock edges with trapezoidal integration and the default trtol of 7 (see the failure note on the logic in transient). They cost about four times the CPU of the droop deck's default run. The logic deck of the converter bench now sets them itself, and `[spice]` keeps them until the study is redone on the co-simulated front end.

## Trtol in the co-simulated decks

ngspice sets trtol to 1 in any deck that holds XSPICE devices, and says so in its log ("Reducing trtol to 1 for xspice 'A' devices"). The bridges and `d_cosim` of the control are such devices, so the converter and offset decks run at trtol 1 whatever `[spice]` says. The option `xtrtol` overrides this. The comparator decided small inputs wrongly at trtol 1 under a kit clock buffer's edge, so the smallest input that it decides rightly in these decks is still to be judged with `xtrtol`.

## Not run

The four-frame converter deck has not been rerun at ten times tighter tolerances. The chosen set with gear at ten times tighter tolerances was started on the droop deck and stopped before it finished, to free the machine for the converter runs.
