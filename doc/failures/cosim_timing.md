# Co-simulated control stalled or ran at the wrong time

## What failed
The first trial of the SAR control in Icarus through `d_cosim` stalled with vector ports, and with single-bit ports it gave the wrong frame timing. The whole-frame benches therefore stayed on the logic on kit cells, at 35.5 CPU minutes a frame.

## Cause
The Icarus shim steps the Verilog simulation in units of the design's timescale. The gate netlist and the kit's Verilog models set none, so Icarus counted in seconds and the logic either never moved or moved at the wrong time. The kit's Verilog library also holds other top-level modules, and the shim takes the first one it finds.

## Fix
`make synth` compiles the gate netlist behind a one-line timescale file (`1ns/1ps`) and names the top with `-s sar_logic`. The wrapper passes the ports in the module's declaration order, inputs first and vector bits MSB first, and a test holds that order against the RTL. Every co-simulated bench counts its frames, checks that `eoc` rises 11.5 cycles after `smp_top` falls and 32 cycles after the frame before, and fails on any warning of `d_cosim` or the shim. A one-frame offset run at tt then converted zero input to code 512 in the narrow range, as the whole-frame run on kit cells did, in 5.7 CPU minutes.
