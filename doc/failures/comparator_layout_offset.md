# Systematic offset of the first comparator layout

## What failed
The first drawing of the comparator that passed DRC and LVS read 0.35 mV of offset at tt without mismatch on its extracted netlist (`comparator_noise` deck under `signoff run signoff/comparator.toml`), against below 0.001 mV on the schematic.

## Cause
The A B B A row puts both drain strips of `xm1` at the ends of the row and the one drain strip of `xm2` in the middle, so `dap` carried twice the junction of `dan`. The two outer straps of `dap` and the met2 bar that joins them added 2.8 fF of wiring that `dan` did not have. `lp` and `clkd` crossed only one of the `dip` and `din` trunks, and the met3 plate under the capacitors reached further past `xcn` than past `xcp`, which left `din` 0.3 fF above `dip`. With a capacitor added to the extracted netlist, the offset moves by 0.08 mV a fF at `dap` or `dan` and by 0.25 mV a fF at `dip` or `din`.

## Fix
The centre drain strip of the pair is twice as wide, so both drains carry the same junction. The drain straps are li alone with met1 only at their upper ends, the `dap` and `dan` bars run above the diffusion, and the `dan` bar runs past its cascode. `lp` and `clkd` cross both trunks, and the met3 plate spans the whole cell. The offset is now 0.098, 0.034 and 0.171 mV at tt, ss_cold and ff_hot (extracted, `signoff run signoff/comparator.toml`), and `dip` and `din` carry 11.56 and 11.58 fF of wiring. Most of what remains is the wiring on `dap`, 1.1 fF more than on `dan`.
