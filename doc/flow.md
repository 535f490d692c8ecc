# Logic flow

The SAR logic goes through the stock OpenROAD flow on its sky130hd platform, from `rtl/sar_logic.sv` to a routed block. `make flow` runs `flow/run.sh`, which calls the flow's own Makefile with `flow/config.mk` and keeps every work folder under `build/flow/`. The flow synthesises the RTL itself (Yosys through its slang front end, area script), places, builds the clock tree, repairs timing at both corners, routes, extracts the routed wires with OpenRCX and writes its final reports. Its final netlist, with the clock tree and the port buffers, then becomes the kit-cell netlist of the converter bench's logic deck. The co-simulated control of the whole-frame benches stays on the Yosys gate netlist of `rtl/synth.tcl`.

## Floorplan

The die is square and sized from a core utilisation of 55%, with 2 um between core and die. The placer puts the 41 pins on met2 and met3 around the edge. Every input but `clk` and every output gets a kit `buf_2` as its port buffer.

| item | value |
|---|---|
| die | 64.6 um x 64.6 um |
| core | 60.3 um x 59.8 um, 3606 um^2 |
| cells after synthesis | 230, 2019 um^2 |
| cells in the final netlist | 278, 2307 um^2 (64% of the core) |
| flip-flops | 47 |
| clock tree | 8 `clkbuf_2` and 1 `clkbuf_1`, and 3 small cells that load leaf nets for balance |
| port and repair buffers | 40 `buf_2` on the ports, 3 more from timing repair |
| fill and tap cells | 300 and 48, left out of the final netlist by the flow |

The tree has two branches. The registers' branch has three levels of `clkbuf_2`, with four leaf buffers of 11 to 13 flip-flops each. The gate of `clkc` is a sink of its own, two buffers from the pin. The clock runs at 32.768 kHz, so the tree needs no drive strength, and `CTS_BUF_LIST` holds it to `clkbuf_1` and `clkbuf_2`. The platform's default built it from `clkbuf_8`, which cost 14.8 nW in the logic deck (Logic deck below).

## Constraints

The constraints are in `flow/sar_logic.sdc`. The flow reads them once, after synthesis, and writes them back with every stage.

| item | constraint |
|---|---|
| clock | `clk`, 30517.578 ns (32.768 kHz), driven by a kit `clkbuf_2` |
| derates | 0.95 early and 1.05 late, on cells and wires |
| `cmp` | input delay 100 ns (min) to 600 ns (max) after `clk` falls, driven by a kit `buf_1` |
| `rst_n`, `narrow` | input delay 0 to half a period after `clk` rises, hold false, driven by a kit `buf_1` |
| outputs other than `clkc` | settled 7000 ns before the next falling edge of `clk` (output delay 7000 ns max, 0 min against the falling edge) |
| every output | 11.8 fF load (10 fF and the input of a kit `buf_2`) |
| gate of `clkc` | data checks for setup and hold, see below |

The comparator's `q` changes 0.1 to 0.6 us after `clk` falls, which is when `clkc` rises. `rst_n` and `narrow` are asynchronous and each enters a two-stage synchroniser, so a change can come at any point of the cycle. Half a period bounds the path from their pins to the first stage, and their hold checks are false. The outputs that drive the switch drivers must settle before the comparator's next decision with the DAC's settling time to 0.1 LSB at ss_cold (about 7 us) to spare. The same budget is applied to `dout`, `dout_narrow` and `eoc`.

## Corners

The flow runs with `CORNERS = slow fast`, so every repair and every report sees both libraries in one session. The hold repair aims at 0.1 ns of slack (`HOLD_SLACK_MARGIN`).

| corner | Liberty | against the specification's range |
|---|---|---|
| slow | `sky130_fd_sc_hd__ss_100C_1v60` | below 1.62 V and above 70 C |
| fast | `sky130_fd_sc_hd__ff_n40C_1v95` | close to 1.98 V and below 0 C |

The kit's other slow library at 1.60 V, `ss_n40C_1v60`, gives a `dfrtp_1` clock-to-output of 0.789 ns into 10 fF against 0.785 ns for `ss_100C_1v60` (OpenSTA on one flip-flop), so either serves as the slow corner. The flow extracts the routed wires once, with the platform's OpenRCX rules, and times both corners on those parasitics. There is no separate maximum and minimum RC.

## Results

All figures below come from the flow's extracted layout (OpenRCX parasitics of the routed block) in run F2: `make flow` at commit 09f81a4, with the tree of `clkbuf_1` and `clkbuf_2`, 1.4 minutes of wall time and 1.6 CPU minutes on two threads. The `flow` bench of `signoff/angle_range.toml` prints them from the flow's reports, worst over both corners, and the clean-clone sign-off run C2 (README) gave the same worst figures. Run F1, `make flow` in a clean clone of commit 7d0fc6b with the platform's tree of `clkbuf_8`, gave a hold slack of 0.194 ns and a gate hold slack of 0.559 ns at the fast corner, and the same setup slack within 0.2 ns.

| figure | slow | fast | worst |
|---|---|---|---|
| setup slack (ns) | 8255.709 | 8257.703 | 8255.709 |
| hold slack (ns) | 0.474 | 0.206 | 0.206 |
| `clkc` gate setup slack (ns) | 15256.546 | 15258.016 | 15256.546 |
| `clkc` gate hold slack (ns) | 1.857 | 0.656 | 0.656 |
| routing violations after detailed routing | | | 0 |

The worst setup slack is at the `dn` outputs against their 7 us budget, so it is the budget and not the logic that sets it. The worst hold slack is between the two stages of the range synchroniser at the fast corner. The removal check of the released reset at the `ring` register follows with 0.220 ns. The hold repair found no violation at either corner, and the antenna check after routing found none. The detailed router reached zero violations in its fourth iteration and its DRC report is empty.

## Clock-gating check

The comparator clock is `clkc = ~clk & dec_en`. `dec_en` is a register on the rising edge of `clk`, so the gate passes the low phase of `clk`, and the enable must settle before `clk` falls at the gate and may change only after `clk` rises there. If `dec_en` rose before the rising edge of `clk` reached the gate, `clkc` would carry a short pulse at the start of cycle 21 and the comparator would make a spurious decision. Unit delays in Icarus cannot show this, so the flow times it.

The flow's synthesis builds the gate as a `nor2_1` with `clk` on A and the inverted `dec_en` on B. OpenSTA infers a clock-gating check only when a register inside the block is clocked through the gate, and `clkc` leaves the block for the comparator. For a gate that passes the low phase of the clock, OpenSTA also pairs the inferred hold check with the rising edge one period before the launch, which reads a period of slack where a race can be. We therefore set the check in the constraints.

- A setup data check from the falling edge at the gate's clock pin to its enable pin, with a setup multicycle of 1, so the launch on a rising edge is checked against the falling edge half a period later.
- A hold data check from the rising edge at the gate's clock pin to its enable pin, with a hold multicycle of -1, so the launch is checked against the same rising edge at the gate.

`flow/clock_gate.tcl` finds the gate by stepping back from the `clkc` port through the output buffers, and stops the flow if the gate is not one of the forms of `~clk & dec_en` that it knows (`and2b` with `clk` on A_N, `nor2b` with `clk` on A, `nor2` with `clk` on either input). The flow's final step writes both checks at both corners into `6_corners.rpt`, beside its own reports, and the `flow` bench prints the worst of each as `gating_setup_slack_ns` and `gating_hold_slack_ns`.

At the fast corner the enable reaches the gate 0.66 ns after the rising edge of `clk` does, and at the slow corner 1.86 ns after (run F2). The registers' branch of the tree is longer than the gate's, and the flip-flop and the inverter add their delay on top.

## Logic deck

The converter bench's logic deck simulates the flow's final netlist on kit cells at tt. The Makefile reads `6_final.v` into Yosys with the kit's cells as black boxes from the tt Liberty and writes JSON, and `scripts/synth_spice.py` types out `build/sar_logic_cells.spice` from it in the RTL's port order. The writer drops a cell with no signal pin when the kit's SPICE gives it no device (fill and tap cells) and keeps it when it has devices (decaps), and it leaves unused outputs open (the tie cell's LO and the tree's balancing loads). The flow writes its final netlist without fill and tap cells and places no decaps, so the netlist holds 278 cells.

Run F3 is `signoff sim signoff/angle_range.toml converter --corner tt` on the netlist that run F2 writes. Every code came out exactly, and the logic deck's own frame check passed. Run F4 is the same on the netlist of run F1, with the tree of `clkbuf_8`.

| figure | Yosys netlist, clean-clone `signoff run` of commit 2445dee | flow's netlist, `clkbuf_8` tree, run F4 | flow's netlist, `clkbuf_2` tree, run F3 |
|---|---|---|---|
| logic power at tt (nW) | 45.9 | 71.5 | 56.7 |
| whole converter at tt (nW) | 107.6 | 133.2 | 118.4 |
| logic deck, minutes in its own thread | 17.0 | 31.4 | 32 |

The figures are schematic with the extracted comparator, with the control co-simulated from its Yosys gate netlist and the logic deck on the flow's netlist. The co-simulated deck beside the logic deck took 18.2 minutes in run F4 and 19 in run F3, on a machine shared with other runs.

The clock tree and the 40 port buffers are new in the logic deck, and the tree switches every cycle. OpenSTA's estimate at tt from the Liberty tables (`report_power` on the final netlist of run F1 with the flow's parasitics and an input activity of 0.05, run P1) put 45 nW in the tree of `clkbuf_8`, and no clock-network power in the Yosys netlist, whose clock the deck's one `clkbuf_2` drives. The estimate reads high on both netlists (113 and 68 nW against the 71.5 and 45.9 nW simulated), but it put the difference in the tree, and the smaller tree took 14.8 nW of it back. The rest of the 10.8 nW above the Yosys netlist is the flow's own synthesis, with more gates, and the port buffers.
