# Logic clock tree on the flow's netlist

## What failed
When the converter bench's logic deck moved from the Yosys netlist to the final netlist of the OpenROAD flow, the logic's power at tt rose from 45.9 nW to 71.5 nW, and the whole converter from 107.6 nW to 133.2 nW (run F4 of the logic flow note). Both still met the power rows, but the logic became the largest part of the power. The logic deck also grew from 17.0 to about 32 minutes, so the converter bench at tt now sets the end of CI.

## Cause
The platform's clock-tree settings built the tree from `clkbuf_8`, eight of them, for 47 flip-flops at 32.768 kHz. Every buffer in the tree switches every cycle, and a `clkbuf_8` carries several times the internal capacitance of a `clkbuf_2`. OpenSTA's power estimate of that netlist put 45 nW in the tree (run P1). The rest of the rise is the flow's own synthesis, which maps to more gates than `rtl/synth.tcl`, and the 40 port buffers that the flow adds. The larger netlist is also what makes the logic deck slower.

## Fix
`flow/config.mk` sets `CTS_BUF_LIST` to `clkbuf_1` and `clkbuf_2`, because a 32 kHz clock needs no drive strength. The tree is now eight `clkbuf_2` and one `clkbuf_1`. The hold slack at the fast corner rose from 0.194 to 0.206 ns and the clock gate's hold slack from 0.559 to 0.656 ns (run F2). The logic took 56.7 nW and the converter 118.4 nW at tt (run F3, and the clean-clone sign-off run C2 of the README).

The logic deck still takes about 32 minutes, over the aim of 30 minutes for one run. It is listed in `signoff/pending`.
