# Converter command on a fresh clone

## What failed
On a fresh clone `make converter`, the README's command for the converter, stopped at once with "there is no file build/gds/comparator.gds" (design review, R26). The configuration simulates the comparator as extracted from its layout, and the target drew no layout. `make offset`, `make frame-cells` and `make crossings` lacked the same prerequisite or more. When it ran, it also ran the tt point at 1.62 V of the low-supply row and printed no frame's code.

The first repair printed the frames from the run folder's `run.log`. A command bench writes its output to `command.log`, so on the fresh clone of run Q1 the converter ran to the end and `make` then failed on a missing file.

## Cause
Each target listed its own prerequisites, and only `make signoff` had the layout among them, so CI, which runs `make check`, never showed the gap. The printing read the log name of a deck bench.

## Fix
Every target that runs signoff takes its prerequisites from one list, `SIGNOFF_PREREQS`. `make converter` runs tt alone (`--at vdd=1.8`) into `build/runs/converter` and prints each frame's level, common mode, range, code and ideal code, the code error and the power parts from the bench's `command.log`. Run Q1 on a fresh clone of commit 2724409 with an empty HOME then took 10.6 minutes of wall time, with every code equal to its ideal.
