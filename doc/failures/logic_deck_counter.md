# Logic deck lost its frame on the larger netlist

## What failed
After the automatic range selection was added, the converter bench at tt failed in its logic deck: `eoc` never rose in the deck's frame. The frame counter of the flow's netlist on kit cells went from cycle 9 to 20 and from 26 to 0, so the frame lasted 16 cycles and never reached cycle 31.

## Cause
The deck ran at reltol 2e-3 with device bypass, chosen on the netlist of 47 flip-flops. On the new netlist of 63 flip-flops and 348 cells that reltol let kit flip-flops of the counter take wrong states, with and without bypass (tolerance study, run G6). The same netlist passed the whole logic bench in Icarus, so the netlist was right.

## Fix
The deck runs at reltol 1e-3 with bypass. Its frame is right and its energy, 74.66 nW, lies within 0.17 % of the reference at reltol 1e-4 (runs G9 and G8). The deck now costs about 1.6 times as much, which the pending row `logic_deck_cost` records.
