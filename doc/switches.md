# Switches

## Design

Three blocks connect the capacitor DACs to the outside world. Every gate that passes a signal or reference between 0.65 and 1.15 V uses the kit's low-threshold devices, because a regular device near 0.9 V is at or below threshold at ss_cold. The drivers are static CMOS gates of regular devices from `vdd`, with long PMOS to limit leakage at ff_hot.

| cell | count | ports |
|---|---|---|
| `bit_switch` | 22 | `bot vin refp refn smp conv d vdd vss` |
| `topplate_switch` | 2 | `top vcm smp_top vdd vss` |
| `range_select` | 1 | `refp refn refp_wide refn_wide refp_narrow refn_narrow narrow vdd vss` |

### Bit switch

Each bottom plate has three transmission gates. The input gate conducts while `smp` is high. The `refp` gate conducts while `conv & !smp & d` and the `refn` gate while `conv & !smp & !d`. Each reference enable is a three-input NAND of `conv`, `smp_b` and `d` (or `d_b`) followed by an inverter, so the NAND output drives the PMOS of the gate and the inverter drives the NMOS. Because `smp_b` enters both NANDs, no state of the logic can join a reference to the input. With `smp` and `conv` both low the bottom plate floats, which gives the one-cycle break before make of the frame. All 22 instances have one size, set by the MSB (512 units, 12 pF at high cap).

### Range selector

Two transmission gates on each output pick the wide or the narrow pair. Each pair has its own enable, a NOR gate followed by two inverters, the first driving the pair's PMOS and the second its NMOS. The wide pair's NOR takes `narrow` and the narrow pair's NMOS gate, and the narrow pair's NOR takes the inverted `narrow` and the wide pair's NMOS gate. The NMOS gate is the last stage of each chain, so a pair turns on only after both devices of the other pair are off, and the references of the two ranges are never joined (failure note on the range selector pairs). The selector carries the charge of both DACs, up to 24 pF at the MSB trial, so its gates are twice the width of the bit switch's.

### Top-plate switch

The top plate reaches `vcm` through two NMOS devices in series. XM1 touches the top plate and XM2 connects the middle node to `vcm`. While `smp_top` is low, XM3 holds the middle node at `vcm`, so XM1 sees `top - vcm` across it and a gate at least 0.4 V below its source. Note that the far side is `vcm` itself, so XM2 and XM3 tie the middle node to `vcm` in both phases and the hold rests on XM1 alone.

We use no PMOS at the top plate. An off PMOS has its gate at `vdd`, and at 1.62 V supply a top plate at 1.4 V leaves it only 0.22 V of reverse drive. A `pfet_01v8_lvt` of L = 0.35 um then leaks about 0.4 nA a um at ff and 70 C, and a first version with a transmission gate at the top plate showed 1 nA at 1.4 V in that case. The NMOS-only switch passes `vcm` alone, which is all it needs, because the top plates sit at `vcm` throughout tracking.

Both top plates are at `vcm` when `smp_top` falls, whatever the input, so the charge that the switches inject is the same on both sides apart from mismatch.

## Sizing

The gm/ID tables (tt, 27 C, |VDS| = 0.9 V) give 87 uA/um for `nfet_01v8_lvt` at L = 0.15 um and 27 uA/um for `pfet_01v8_lvt` at L = 0.35 um, both at |VGS| = 0.9 V. We give each PMOS twice the NMOS width, and checked the result by the on-resistance sweep at ss_cold. The worst point of every transmission gate is near 0.85 V, where the NMOS has lost its drive and the PMOS has not yet gained it.

| cell | device | type | W / L (um) | reason |
|---|---|---|---|---|
| `bit_switch` | XMIN, XMPN, XMNN | nfet_01v8_lvt | 1 / 0.15 | carries 0.6 to 0.85 V |
| `bit_switch` | XMIP, XMPP, XMNP | pfet_01v8_lvt | 2 / 0.35 | 11.3 kOhm worst with its NMOS at ss_cold |
| `bit_switch` | driver PMOS (11 devices) | pfet_01v8 | 0.42 / 0.5 | 0.02 pA off at ff_hot, 1.95 nA at L = 0.15 |
| `bit_switch` | driver NMOS (11 devices) | nfet_01v8 | 0.42 / 0.15 | minimum, a few pA off at any length |
| `range_select` | XMWPN, XMWNN, XMNPN, XMNNN | nfet_01v8_lvt | 2 / 0.15 | twice the bit switch, 24 pF load |
| `range_select` | XMWPP, XMWNP, XMNPP, XMNNP | pfet_01v8_lvt | 4 / 0.35 | 5.1 kOhm worst with its NMOS at ss_cold |
| `range_select` | driver PMOS (9 devices) | pfet_01v8 | 0.42 / 0.5 | as the bit switch, about 30 fF load |
| `range_select` | driver NMOS (9 devices) | nfet_01v8 | 0.42 / 0.15 | minimum |
| `topplate_switch` | XM1 | nfet_01v8_lvt | 2 / 0.15 | small injection, 91 kOhm with XM2 at ss_cold |
| `topplate_switch` | XM2 | nfet_01v8_lvt | 4 / 0.15 | its charge stays off the top plate |
| `topplate_switch` | XM3 | nfet_01v8_lvt | 0.42 / 0.15 | minimum, holds the middle node |
| `topplate_switch` | driver PMOS (2 devices) | pfet_01v8 | 0.42 / 0.5 | as the bit switch |
| `topplate_switch` | driver NMOS (2 devices) | nfet_01v8 | 0.42 / 0.15 | minimum |

The top-plate switch needs little conductance. With 91 kOhm on about 24 pF the time constant is 2.2 us at ss_cold, and tracking lasts 580 us.

The drivers need no speed, because every control edge has half a clock cycle (15 us) before the next analog event. The kit's `pfet_01v8` loses much of its threshold at its minimum length, and an off device of 0.42/0.15 um leaks 1.95 nA at ff_hot. At L = 0.5 um it leaks 0.018 pA. An off `nfet_01v8` of the same width leaks 2 to 8 pA at any length from 0.15 to 1 um, so the NMOS stay at minimum size and add no gate charge. The PMOS at L = 0.5 um still settle every switch gate within 4 ns at ss_cold.

## Results

All figures are from the schematic. Each run puts the kit library section of the corner, `.temp`, `.param vdd vcm vrefp_wide vrefn_wide vrefp_narrow vrefn_narrow` (the locked corner values) and the subcircuits that the deck instantiates ahead of the deck, and runs `ngspice -b` (ngspice-45, one thread). The corner names are those of the locked limits, with the corner's resistors and capacitors, which no switch uses. Two crossings of the specification's ranges were run as well: ss at 1.62 V and 70 C, and ff at 1.62 V and 70 C.

### On-resistance

`benches/switch_ron.sp` puts 10 mV across each path and reads the drop across the switch pins, swept from 0.6 to 1.2 V in 5 mV steps. Every bit-switch and selector figure is the worst over the sweep, and `ron_max_kohm` is the worst of these paths. The top-plate switch is given at `vcm` only, because it passes nothing else. Default tolerances.

| figure (kOhm) | ss_cold | tt | ff_hot | ss, 1.62 V, 70 C | ff, 1.62 V, 70 C |
|---|---|---|---|---|---|
| `ron_bit_vin_kohm` | 11.25 | 4.32 | 2.27 | 8.19 | 4.30 |
| `ron_bit_refp_kohm` | 11.25 | 4.32 | 2.27 | 8.19 | 4.30 |
| `ron_bit_refn_kohm` | 11.25 | 4.32 | 2.27 | 8.19 | 4.30 |
| `ron_sel_refp_wide_kohm` | 5.11 | 2.05 | 1.10 | 3.74 | 2.08 |
| `ron_sel_refn_wide_kohm` | 5.11 | 2.05 | 1.10 | 3.74 | 2.08 |
| `ron_sel_refp_narrow_kohm` | 5.11 | 2.05 | 1.10 | 3.74 | 2.08 |
| `ron_sel_refn_narrow_kohm` | 5.11 | 2.05 | 1.10 | 3.74 | 2.08 |
| `ron_top_kohm` (at `vcm`) | 90.9 | 2.67 | 1.19 | 32.8 | 6.69 |
| `ron_max_kohm` | 11.25 | 4.32 | 2.27 | 8.19 | 4.30 |

The design target is 20 kOhm from 0.6 to 1.2 V at ss_cold for the bit switch and the selector, and both meet it. At ss_cold the sweep gives the following (kOhm). The top-plate column is for information only, since its NMOS turns off above `vcm`.

| pass voltage (V) | bit switch | selector | top-plate switch |
|---|---|---|---|
| 0.60 | 2.77 | 1.19 | 1.75 |
| 0.70 | 4.94 | 2.02 | 3.12 |
| 0.80 | 10.03 | 4.18 | 10.2 |
| 0.85 | 11.25 | 5.08 | 27.0 |
| 0.90 | 10.15 | 4.82 | 90.9 |
| 1.00 | 7.18 | 3.45 | 1600 |
| 1.10 | 5.41 | 2.58 | 35300 |
| 1.20 | 4.35 | 2.07 | 694000 |

A transient outside the benches, not kept in the project, checked settling at ss_cold. The narrow `refp` went through the selector and two bit switches onto 2 x 12 pF, from pins with 1 kOhm and 10 pF. The bottom plate was within 0.03 uV of its final value 15 us after `conv` rose.

### Leakage and injection

`benches/topplate_leak.sp` holds `smp_top` low, sweeps the p-side top plate from 0.4 to 1.4 V and mirrors the n side about `vcm`. `leak_max_pa` is the larger leakage of one switch over the sweep and `leak_diff_max_pa` the largest difference between the two sides. The same deck gives the leakage seen at a floating bottom plate (`leak_bit_max_pa`, all gates off), the current that the off gates of the selector draw from the narrow pair (`leak_sel_off_pa`), and the top-plate step of one switch on 20 pF when `smp_top` falls with a 5 ns edge (`inject_top_uv`). The deck sets abstol = 1e-16 and gmin = 1e-15. The table is from `signoff sim` runs with the present drivers. On the earlier drivers the same deck gave -44.7, -71.0 and -108.4 uV of `inject_top_uv` at ss_cold, tt and ff_hot.

| figure | ss_cold | tt | ff_hot | ss, 1.62 V, 70 C | ff, 1.62 V, 70 C |
|---|---|---|---|---|---|
| `leak_max_pa` | 0.0015 | 0.0036 | 0.243 | 0.243 | 0.243 |
| `leak_diff_max_pa` | 0.0010 | 0.0010 | 0.0056 | 0.0011 | 0.0056 |
| `leak_bit_max_pa` | 0.036 | 0.035 | 0.435 | 19.4 | 3019 |
| `leak_sel_off_pa` | 0.0005 | 0.0034 | 0.371 | 0.370 | 0.306 |
| `inject_top_uv` | -43.9 | -71.5 | -108.6 | -49.2 | -62.8 |

At ff_hot the top-plate leakage against the top-plate voltage is as follows (pA, out of the top plate).

| top plate (V) | p side | n side (mirrored) | difference |
|---|---|---|---|
| 0.4 | 0.2373 | 0.2430 | -0.0056 |
| 0.6 | 0.2421 | 0.2428 | -0.0006 |
| 0.8 | 0.2424 | 0.2426 | -0.0002 |
| 0.9 | 0.2425 | 0.2425 | 0.0000 |
| 1.0 | 0.2426 | 0.2424 | 0.0002 |
| 1.2 | 0.2428 | 0.2421 | 0.0006 |
| 1.4 | 0.2430 | 0.2373 | 0.0056 |

The leakage is the junction current of XM1, nearly constant with voltage, so it is common mode. The difference of 0.0056 pA is far below the 1.5 pA design target and gives about 0.1 uV of differential droop over 336 us on 17 pF. The residual slope of 2 fA/V at tt and ss_cold is the 1 fS gmin on two junctions.

The bottom-plate leakage reaches 3 nA at 1.4 V at ff with 1.62 V supply, through the off PMOS of the gates. A bottom plate floats only in cycle 20 and the top-plate charge does not depend on it, so this figure is for information.

The injected charge is common mode. Ten fixed-seed mismatch draws of the kit's tt_mm section (seeds 1 to 10, one run outside the benches, not kept in the project) gave a differential step of 0.83 uV rms between two switches, at most 1.75 uV.

### Supply leakage

`benches/leakage.sp` gives each block a supply source of its own and reads its mean current over 5 us of a transient in each static state. Kit buffers on a separate supply drive the controls. The bottom plate of the off bit switch and both top plates are held at `vcm` through 1 kOhm. The comparator sits in reset with `clkc` low and its SR latch set. `leak_frontend_na` is the front end in conversion: 11 bit switches hold d = 1 and 11 hold d = 0 whatever the code, both top-plate switches are off, the wide pair is selected and the comparator is in reset. The deck sets abstol = 1e-16 and gmin = 1e-15, as the top-plate deck does. Each run took about 2 CPU seconds.

| figure (nA) | ss_cold | tt | ff_hot | ss, 1.62 V, 70 C | ff, 1.62 V, 70 C | ff_hot, drivers at L = 0.15 |
|---|---|---|---|---|---|---|
| `leak_bit_sample_na` | 0.0005 | 0.0013 | 0.0168 | 0.0012 | 0.0110 | 5.87 |
| `leak_bit_hold_d0_na` | 0.0008 | 0.0022 | 0.0290 | 0.0019 | 0.0187 | 9.79 |
| `leak_bit_hold_d1_na` | 0.0009 | 0.0026 | 0.0238 | 0.0021 | 0.0142 | 11.74 |
| `leak_bit_off_na` | 0.0005 | 0.0014 | 0.0228 | 0.0012 | 0.0153 | 5.88 |
| `leak_range_wide_na` | 0.0002 | 0.0005 | 0.0077 | 0.0008 | 0.0053 | 1.96 |
| `leak_range_narrow_na` | 0.0002 | 0.0005 | 0.0077 | 0.0008 | 0.0053 | 1.96 |
| `leak_top_on_na` | 0.0001 | 0.0004 | 0.0073 | 0.0003 | 0.0048 | 1.96 |
| `leak_top_off_na` | 0.0001 | 0.0004 | 0.0073 | 0.0003 | 0.0048 | 1.96 |
| `leak_cmp_reset_na` | 0.0004 | 0.0014 | 0.0153 | 0.0074 | 0.0131 | 0.0153 |
| `leak_frontend_na` | 0.019 | 0.055 | 0.618 | 0.053 | 0.390 | 242.7 |

The last column is the same deck on the drivers of the first landing, whose PMOS had L = 0.15 um. At tt those drivers gave 1.80 nA for the front end and at ss_cold 0.084 nA. What remains at ff_hot is mostly the off NMOS of the drivers, a few pA each.

In the converter bench the front end's `vdd` power fell from 391.8 to 38.0 nW at ff_hot, and from 23.8 to 22.1 nW at tt, with every code unchanged (schematic, control co-simulated from its gate netlist, `signoff sim` for the new figures and the clean-clone sign-off run for the old).

After each decision the comparator draws a current that decays over the half cycle as its tail node settles (3.7 nA 1 us after `clkc` falls at tt, 0.17 nA 14 us after). That charge belongs to the decision energy, so the deck holds `clkc` low throughout and gives the comparator's leakage alone.

### Driver settling and charge

`benches/switch_drive.sp` drives one bit switch, one top-plate switch and the range selector through one frame's control sequence from kit buffers, with the edges 1 us apart: `smp` and `smp_top` rise and fall, d rises, `conv` rises with the bit on `refp`, d falls as the bit is rejected, `conv` falls, and `narrow` rises and falls. `settle_*_ns` is the worst time from a control edge until a switch gate of the block stays within 1% of `vdd` of its final level, on a 0.1 ns grid. Each block's charge from `vdd` is taken over 0.5 us after each edge, less the static current that follows. The charge of the block's inputs is the difference between its buffers and an unloaded copy of them. `charge_frame_pc` is 22 bit switches and 2 top-plate switches, inputs included, and `drive_power_nw` is that charge at 1024 frames a second. The range selector moves only when the range changes. Each run took about 3 CPU seconds.

| figure | ss_cold | tt | ff_hot | ss, 1.62 V, 70 C | ff, 1.62 V, 70 C | tt, drivers at L = 0.15 |
|---|---|---|---|---|---|---|
| `settle_bit_ns` | 2.5 | 1.8 | 1.5 | 2.4 | 1.9 | 1.2 |
| `settle_top_ns` | 3.1 | 1.8 | 1.5 | 2.6 | 1.9 | 1.2 |
| `settle_range_ns` | 3.6 | 2.7 | 2.2 | 3.6 | 3.0 | 1.5 |
| `ref_overlap_ns` | 0.2 | 0.2 | 0.2 | 0.2 | 0.2 | 0.0 |
| `charge_bit_fc` | 45.6 | 53.5 | 62.5 | 48.2 | 51.0 | 43.9 |
| `charge_bit_inputs_fc` | 13.3 | 14.9 | 13.1 | 13.6 | 12.7 | 8.9 |
| `charge_top_fc` | 14.3 | 17.1 | 20.2 | 14.8 | 15.3 | 14.9 |
| `charge_top_inputs_fc` | 2.8 | 3.1 | 2.6 | 2.9 | 2.6 | 1.9 |
| `charge_range_fc` | 39.7 | 47.4 | 57.5 | 43.3 | 50.6 | 45.4 |
| `charge_range_inputs_fc` | 2.9 | 3.1 | 2.6 | 2.9 | 2.6 | 1.9 |
| `charge_frame_pc` | 1.33 | 1.55 | 1.71 | 1.39 | 1.44 | 1.19 |
| `drive_power_nw` | 2.21 | 2.85 | 3.46 | 2.31 | 2.38 | 2.20 |

The slowest gate settles in 3.6 ns against 15 us of half cycle. The long PMOS cost 0.36 pC a frame at tt, 0.65 nW. At ss_cold the drivers of the first landing gave 1.5, 1.4 and 1.9 ns and 1.04 pC a frame.

The deck also changes `narrow` both ways on a second selector, whose references each come through 1 kOhm with 10 pF at the pin, and reads the current at its four reference pins. Where a pin of one pair sources current and the pin of the same polarity in the other pair sinks it, the smaller of the two passes between the references, and `range_cross_ua` is the largest such current. The table above has the range selector before its break-before-make enables. With them, `signoff sim` of the deck gave the following.

| figure | tt, before | tt, after | ff_hot, before | ff_hot, after |
|---|---|---|---|---|
| `range_cross_ua` | 2.84 | 0.053 | 4.62 | 0.110 |
| `settle_range_ns` | 2.7 | 3.1 | 2.2 | 2.5 |
| `charge_range_fc` | 47.3 | 77.5 | 57.3 | 92.2 |
| `charge_range_inputs_fc` | 3.1 | 6.3 | 2.6 | 5.7 |

What remains after the fix is displacement current through the off pair's capacitance while the other pair's gates move. The other figures of the deck are unchanged within 0.1%. The leakage table above is also from the earlier selector. With the new enables the `leakage` deck gives 0.035 and 0.030 nA for `leak_range_wide_na` and `leak_range_narrow_na` at ff_hot, and 0.649 nA for `leak_frontend_na`.

When a bit is rejected, the `refp` PMOS gate rises through one long PMOS of its NAND while the `refn` PMOS gate falls through the NMOS stack, so the two reference gates overlap by about 0.2 ns at vdd/2 (`ref_overlap_ns`). Both PMOS are then only partly on. With 0.5 V across two such devices in series, the charge that passes from `refp` to `refn` is a few tens of fC at most by estimate, against 6 pC that the MSB's bottom plate draws on a 0.5 V step.

## Simulation hazards

- The default gmin of ngspice puts 1 pS across every junction. With it, the leakage deck reads 1.0 pA of difference between the sides at ff_hot (1.64 pA for one switch), close to the 1.5 pA target. Any deck that judges leakage or droop must lower gmin.
- A gmin of 1e-18 with abstol = 1e-18 fails to converge in the DC sweep at 0 C, and the sweep then returns unconverged points (nA where fA are right) with only a warning in the log. 1e-15 converges at every corner run here.
