# Logic flow

The SAR logic goes through the stock OpenROAD flow on its sky130hd platform, from `rtl/sar_logic.sv` to a routed block. `make flow` runs `flow/run.sh`, which calls the flow's own Makefile with `flow/config.mk` and keeps every work folder under `build/flow/`. The flow synthesises the RTL itself (Yosys through its slang front end, area script), places, builds the clock tree, repairs timing at both corners, routes, extracts the routed wires with OpenRCX and writes its final reports. Its final netlist, with the clock tree and the port buffers, then becomes the kit-cell netlist of the converter bench's logic deck. The co-simulated control of the whole-frame benches stays on the Yosys gate netlist of `rtl/synth.tcl`. The logic bench (last section) checks the RTL and that gate netlist in Icarus.

## Floorplan

The die is square and sized from a core utilisation of 55%, with 2 um between core and die. The placer puts the 44 pins on met2 and met3 around the edge. Every input but `clk` and every output gets a kit `buf_2` as its port buffer. The figures are those of run F5 (Results), with the automatic range selection in the logic.

| item | value |
|---|---|
| die | 73.9 um x 73.9 um |
| core | 69.5 um x 68.0 um, 4723 um^2 |
| cells after synthesis | 286, 2685 um^2 |
| cells in the final netlist | 348, 3088 um^2 (65% of the core) |
| flip-flops | 63 |
| clock tree | 12 `clkbuf_2`, and 7 small cells that load leaf nets for balance |
| port and repair buffers | 43 `buf_2` on the ports, 2 `buf_2` and 1 `buf_4` from repair after placement, 3 `dlygate4sd3_1` from hold repair |
| fill and tap cells | 395 and 67, left out of the final netlist by the flow |

The tree has two branches. The registers' branch has three levels of `clkbuf_2`, with eight leaf buffers of 6 to 9 flip-flops each. The gate of `clkc` is a sink of its own, two buffers from the pin. In run F2, before the automatic range selection, the logic had 47 flip-flops and 278 cells in a die of 64.6 um, and the registers' branch had four leaf buffers. The clock runs at 32.768 kHz, so the tree needs no drive strength, and `CTS_BUF_LIST` holds it to `clkbuf_1` and `clkbuf_2`. The platform's default built it from `clkbuf_8`, which cost 14.8 nW in the logic deck (Logic deck below).

## Constraints

The constraints are in `flow/sar_logic.sdc`. The flow reads them once, after synthesis, and writes them back with every stage.

| item | constraint |
|---|---|
| clock | `clk`, 30517.578 ns (32.768 kHz), driven by a kit `clkbuf_2` |
| derates | 0.95 early and 1.05 late, on cells and wires |
| `cmp` | input delay 100 ns (min) to 600 ns (max) after `clk` falls, driven by a kit `buf_1` |
| `rst_n`, `narrow`, `auto_range`, `release_sel` | input delay 0 to half a period after `clk` rises, hold false, driven by a kit `buf_1` |
| outputs other than `clkc` | settled 7000 ns before the next falling edge of `clk` (output delay 7000 ns max, 0 min against the falling edge) |
| every output | 11.8 fF load (10 fF and the input of a kit `buf_2`) |
| gate of `clkc` | data checks for setup and hold, see below |

The comparator's `q` changes 0.1 to 0.6 us after `clk` falls, which is when `clkc` rises. `rst_n`, `narrow`, `auto_range` and both bits of `release_sel` are asynchronous and each enters a two-stage synchroniser, so a change can come at any point of the cycle. Half a period bounds the path from their pins to the first stage, and their hold checks are false. The outputs that drive the switch drivers must settle before the comparator's next decision with the DAC's settling time to 0.1 LSB at ss_cold (about 7 us) to spare. The same budget is applied to `dout`, `dout_narrow` and `eoc`.

## Corners

The flow runs with `CORNERS = slow fast`, so every repair and every report sees both libraries in one session. The hold repair aims at 0.1 ns of slack (`HOLD_SLACK_MARGIN`).

| corner | Liberty | against the specification's range |
|---|---|---|
| slow | `sky130_fd_sc_hd__ss_100C_1v60` | below 1.62 V and above 70 C |
| fast | `sky130_fd_sc_hd__ff_n40C_1v95` | close to 1.98 V and below 0 C |

The kit's other slow library at 1.60 V, `ss_n40C_1v60`, gives a `dfrtp_1` clock-to-output of 0.789 ns into 10 fF against 0.785 ns for `ss_100C_1v60` (OpenSTA on one flip-flop), so either serves as the slow corner. The flow extracts the routed wires once, with the platform's OpenRCX rules, and times both corners on those parasitics. There is no separate maximum and minimum RC.

## Results

All figures below come from the flow's extracted layout (OpenRCX parasitics of the routed block) in run F5: `make flow` at commit dfa7d8f, the first with the automatic range selection, 1.5 minutes of wall time and 1.8 CPU minutes of user time on two threads. `scripts/flow_figures.py`, the `flow` bench of `signoff/angle_range.toml`, read them from the flow's reports (`6_corners.rpt` and the router's log and DRC report), worst over both corners. The clean-clone sign-off run C6 (README), at commit e36e1c0, gave the same worst figures. Run F2, `make flow` at commit 09f81a4 before the automatic range selection, gave the figures of the last column, and the clean-clone sign-off run C2 (README) gave the same worst figures as F2. Run F1, `make flow` in a clean clone of commit 7d0fc6b with the platform's tree of `clkbuf_8`, gave a hold slack of 0.194 ns and a gate hold slack of 0.559 ns at the fast corner, and the same setup slack within 0.2 ns.

| figure | slow, F5 | fast, F5 | worst, F5 | worst, F2 |
|---|---|---|---|---|
| setup slack (ns) | 8255.547 | 8257.642 | 8255.547 | 8255.709 |
| hold slack (ns) | 0.524 | 0.207 | 0.207 | 0.206 |
| `clkc` gate setup slack (ns) | 15256.753 | 15258.066 | 15256.753 | 15256.546 |
| `clkc` gate hold slack (ns) | 1.680 | 0.586 | 0.586 | 0.656 |
| routing violations after detailed routing | | | 0 | 0 |

The worst setup slack is at the `dn` outputs against their 7 us budget, so it is the budget and not the logic that sets it. The worst hold slack is between the two stages of the `release_sel` synchroniser at the fast corner. The removal check of the released reset at the `dp` register follows with 0.225 ns. After the clock tree the hold repair found two endpoints within its 0.1 ns margin, the worst the removal check at `quiet_count` with 0.098 ns, and put three `dlygate4sd3_1` after the reset synchroniser, which left 0.212 ns. The repair after global routing found no hold violation at either corner. The antenna check after routing found none. The detailed router went from 110 violations to zero in its fourth iteration, and its DRC report is empty.

In F2 the worst hold slack was between the two stages of the range synchroniser, the removal check at the `ring` register followed with 0.220 ns, and the hold repair found no violation.

## Clock-gating check

The comparator clock is `clkc = ~clk & dec_en`. `dec_en` is a register on the rising edge of `clk`, so the gate passes the low phase of `clk`, and the enable must settle before `clk` falls at the gate and may change only after `clk` rises there. If `dec_en` rose before the rising edge of `clk` reached the gate, `clkc` would carry a short pulse at the start of cycle 21 and the comparator would make a spurious decision. Unit delays in Icarus cannot show this, so the flow times it.

The flow's synthesis builds the gate as a `nor2_1` with `clk` on A and the inverted `dec_en` on B. OpenSTA infers a clock-gating check only when a register inside the block is clocked through the gate, and `clkc` leaves the block for the comparator. For a gate that passes the low phase of the clock, OpenSTA also pairs the inferred hold check with the rising edge one period before the launch, which reads a period of slack where a race can be. We therefore set the check in the constraints.

- A setup data check from the falling edge at the gate's clock pin to its enable pin, with a setup multicycle of 1, so the launch on a rising edge is checked against the falling edge half a period later.
- A hold data check from the rising edge at the gate's clock pin to its enable pin, with a hold multicycle of -1, so the launch is checked against the same rising edge at the gate.

`flow/clock_gate.tcl` finds the gate by stepping back from the `clkc` port through the output buffers, and stops the flow if the gate is not one of the forms of `~clk & dec_en` that it knows (`and2b` with `clk` on A_N, `nor2b` with `clk` on A, `nor2` with `clk` on either input). The flow's final step writes both checks at both corners into `6_corners.rpt`, beside its own reports, and the `flow` bench prints the worst of each as `gating_setup_slack_ns` and `gating_hold_slack_ns`.

At the fast corner the enable reaches the gate 0.59 ns after the rising edge of `clk` does, and at the slow corner 1.68 ns after (run F5, against 0.66 and 1.86 ns in run F2). The registers' branch of the tree is longer than the gate's, and the flip-flop and the inverter add their delay on top.

## Logic deck

The converter bench's logic deck simulates the flow's final netlist on kit cells at tt. The kit cells are their schematic netlists, so every figure of the deck is without the cells' or the routing's wiring capacitance, which a chip adds. The Makefile reads `6_final.v` into Yosys with the kit's cells as black boxes from the tt Liberty and writes JSON, and `scripts/synth_spice.py` types out `build/sar_logic_cells.spice` from it in the RTL's port order. The writer drops a cell with no signal pin when the kit's SPICE gives it no device (fill and tap cells) and keeps it when it has devices (decaps), and it leaves unused outputs open (the tie cell's LO and the tree's balancing loads). The flow writes its final netlist without fill and tap cells and places no decaps, so the netlist holds 348 cells in run F5 and held 278 in run F2.

Run F3 is `signoff sim signoff/angle_range.toml converter --corner tt` on the netlist that run F2 writes. Every code came out exactly, and the logic deck's own frame check passed. Run F4 is the same on the netlist of run F1, with the tree of `clkbuf_8`. The table below holds the logic before the automatic range selection, with 47 flip-flops.

On the netlist of run F5, with the automatic range selection and 63 flip-flops, the logic deck at its old reltol of 2e-3 lost its frame, and it now runs at 1e-3 (failure note on the logic deck's counter). There it gave 74.66 nW at tt with the automatic mode off (tolerance study, run G9), and the same in the clean-clone sign-off run C6 (README), against 56.7 nW before. The 16 new flip-flops (the quiet-frame counter of ten bits and the synchronisers of `auto_range` and `release_sel`) are clocked every cycle, and with the larger clock tree they take about 18 nW, though none of them changes state with the mode off. Gating the counter's clock to one edge a frame would take back most of the counter's share, and we leave it to the power work (angle-range architecture, Power toward 60 nW).

| figure | Yosys netlist, clean-clone `signoff run` of commit 2445dee | flow's netlist, `clkbuf_8` tree, run F4 | flow's netlist, `clkbuf_2` tree, run F3 |
|---|---|---|---|
| logic power at tt (nW) | 45.9 | 71.5 | 56.7 |
| whole converter at tt (nW) | 107.6 | 133.2 | 118.4 |
| logic deck, minutes in its own thread | 17.0 | 31.4 | 32 |

The figures are schematic with the extracted comparator, with the control co-simulated from its Yosys gate netlist and the logic deck on the flow's netlist. The co-simulated deck beside the logic deck took 18.2 minutes in run F4 and 19 in run F3, on a machine shared with other runs.

The clock tree and the 40 port buffers are new in the logic deck, and the tree switches every cycle. OpenSTA's estimate at tt from the Liberty tables (`report_power` on the final netlist of run F1 with the flow's parasitics and an input activity of 0.05, run P1) put 45 nW in the tree of `clkbuf_8`, and no clock-network power in the Yosys netlist, whose clock the deck's one `clkbuf_2` drives. The estimate reads high on both netlists (113 and 68 nW against the 71.5 and 45.9 nW simulated), but it put the difference in the tree, and the smaller tree took 14.8 nW of it back. The rest of the 10.8 nW above the Yosys netlist is the flow's own synthesis, with more gates, and the port buffers.

## Logic bench

`tb/sar_logic_tb.sv` drives the logic around a behavioural converter: an ideal quantiser of the held input in the frame's range, and a comparator that decides on the trial code `dp`. `make rtl-test` runs it in Icarus on the RTL and on the Yosys gate netlist with the kit's functional models, and fails on any failure or unknown output. The `logic` bench of `signoff/angle_range.toml` runs the same pair and reads `failures` and `unknown_outputs`.

In every half cycle the bench checks the outputs against the frame table: `smp`, `smp_top`, `conv`, `clkc` and `eoc` in their cycles, each trial code and `dn`, `dout` and `dout_narrow` loaded in cycle 31 and held, and no overlap of sampling and conversion. At every cycle 0 it checks `narrow_q` against a reference of the range rule written in the bench: the `narrow` pin in manual mode, and in automatic mode the rule on the code and range of the frame just ended. The pins count as sampled at the rising edge that starts cycle 30 of the frame before, or at the first edge after reset. A change in cycle 30 or 31 thus applies a frame later.

| case | what is checked |
|---|---|
| power-up with `narrow` high | the first frame converts narrow |
| levels | 14 codes at three points within the code and six inputs at or beyond full scale, and 30 random levels, in each range |
| range change in every cycle | `narrow` changed in each of the 32 cycles: the new range in the next frame (change before cycle 30) and in the frame after |
| illegal bit pointer | five ring patterns forced at eight cycles: the next frame whole |
| reset in any cycle | six cycles: outputs idle at once, the first frame in the pin's range |
| attack thresholds | narrow codes 127, 128, 895, 896, 0 and 1023, and inputs a quarter of full scale beyond either end: the next frame wide for 0 to 127 and 896 to 1023 only |
| release thresholds | wide codes 447, 448, 575 and 576 as the second quiet frame at a release of 2: release for 448 and 575, a new count for 447 and 576 |
| release settings | 2, 16, 128 and 1024: the first narrow frame follows the N-th quiet wide frame after an attack |
| shorter setting chosen late | a run at 1024 already longer than 2, 16 or 128 frames, then that setting: release at the next quiet frame |
| interrupted count | 10 quiet frames at 16, then one loud wide code, one quiet wide frame in manual mode or one narrow frame in manual mode: release 16 quiet frames later |
| reset in automatic mode | in a narrow frame, in a wide frame after 10 quiet ones and after a loud one: the first frame wide with `narrow` high, release after 16 quiet frames counting it |
| `auto_range` in every cycle | raised in each of the 32 cycles of a manual narrow frame and lowered in each cycle of an automatic wide frame, with an input that the rule puts in the wide range: the next frame and the frame after |
| `release_sel` in every cycle | moved from 16 to 2 and from 2 to 16 in each of the 32 cycles of the second quiet wide frame: the next frame and the frame after |
| reset test | reset with `clk` low and never clocked, start-up and a reset while running, once with `auto_range` low and once high: unknown outputs counted |

Each case that ends in a range also checks that range directly, so a fault shows both there and against the reference. An input of the automatic cases sits 0.3 LSB into its code, which keeps it off the code edges of the other range when a frame converts it there. The bench counts the frames whose code it checked and fails below 2450, and its watchdog stops it after 3000 frames.

Run T1, `make rtl-test` with this bench on the RTL of commit dfa7d8f, checked 2492 frames of about 2520 in each simulation and printed `failures = 0` and `unknown_outputs = 0` for the RTL and the gate netlist, in 7.1 CPU seconds for the pair. The two planted faults of the logic, each applied to a copy of the project and run with `make build/sar_logic_gates.v rtl-test-raw`, failed on both netlists:

| fault | patch | failures, RTL and gate netlist |
|---|---|---|
| decision window ending a cycle early | `tests/faults/decision_window_short.patch` | 5082 and 5082 (run T2) |
| attack on the code's top two bits, 256 codes from either end | `tests/faults/attack_window_wide.patch` | 4 and 4 (run T3): codes 128 and 895 sent the next frame wide, each against the reference and in its case |

Other faults tried by hand on the RTL alone each made the bench fail: the release one frame late at 2, 16 and 128 and one frame early at 1024, an equality in place of the compare at 2 and at 16, setting 2 decoded as 1024, a release window of 448 to 511 or of 480 to 543, an attack at the top end only, `auto_range` or `release_sel` taken from the pin or from the first synchroniser stage, and a count not cleared in manual mode. Two changes leave every output as it was, so no bench can see them. A count not cleared by reset is cleared at the first cycle 0, since reset also clears `dout`. A count of narrow frames is cleared before any wide frame, since a narrow run in automatic mode ends only on an attack code, with `auto_range` low or in reset, and each clears the count.
