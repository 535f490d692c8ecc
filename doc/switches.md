# Switches

## Design

Three blocks connect the capacitor DACs to the outside world. Every gate that passes a signal or reference between 0.65 and 1.15 V uses the kit's low-threshold devices, because a regular device near 0.9 V is at or below threshold at ss_cold. The drivers are static CMOS gates of regular minimum devices from `vdd`.

| cell | count | ports |
|---|---|---|
| `bit_switch` | 22 | `bot vin refp refn smp conv d vdd vss` |
| `topplate_switch` | 2 | `top vcm smp_top vdd vss` |
| `range_select` | 1 | `refp refn refp_wide refn_wide refp_narrow refn_narrow narrow vdd vss` |

### Bit switch

Each bottom plate has three transmission gates. The input gate conducts while `smp` is high. The `refp` gate conducts while `conv & !smp & d` and the `refn` gate while `conv & !smp & !d`. Each reference enable is a three-input NAND of `conv`, `smp_b` and `d` (or `d_b`) followed by an inverter, so the NAND output drives the PMOS of the gate and the inverter drives the NMOS. Because `smp_b` enters both NANDs, no state of the logic can join a reference to the input. With `smp` and `conv` both low the bottom plate floats, which gives the one-cycle break before make of the frame. All 22 instances have one size, set by the MSB (512 units, 12 pF at high cap).

### Range selector

Two transmission gates on each output pick the wide or the narrow pair. An inverter pair buffers `narrow` and drives the gates in both polarities. The selector carries the charge of both DACs, up to 24 pF at the MSB trial, so its gates are twice the width of the bit switch's.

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
| `bit_switch` | drivers (22 devices) | nfet_01v8, pfet_01v8 | 0.42 / 0.15 | minimum, about 8 fF load each |
| `range_select` | XMWPN, XMWNN, XMNPN, XMNNN | nfet_01v8_lvt | 2 / 0.15 | twice the bit switch, 24 pF load |
| `range_select` | XMWPP, XMWNP, XMNPP, XMNNP | pfet_01v8_lvt | 4 / 0.35 | 5.1 kOhm worst with its NMOS at ss_cold |
| `range_select` | drivers (4 devices) | nfet_01v8, pfet_01v8 | 0.42 / 0.15 | minimum, about 30 fF load |
| `topplate_switch` | XM1 | nfet_01v8_lvt | 2 / 0.15 | small injection, 91 kOhm with XM2 at ss_cold |
| `topplate_switch` | XM2 | nfet_01v8_lvt | 4 / 0.15 | its charge stays off the top plate |
| `topplate_switch` | XM3 | nfet_01v8_lvt | 0.42 / 0.15 | minimum, holds the middle node |
| `topplate_switch` | drivers (4 devices) | nfet_01v8, pfet_01v8 | 0.42 / 0.15 | minimum |

The top-plate switch needs little conductance. With 91 kOhm on about 24 pF the time constant is 2.2 us at ss_cold, and tracking lasts 580 us.

## Results

All figures are from the schematic. Each run prepends the kit library section of the corner, `.temp` and `.param vdd vcm vrefp_wide vrefn_wide vrefp_narrow vrefn_narrow` (the locked corner values) and the three subcircuits to the deck, and runs `ngspice -b` (ngspice-45, one thread). The corner names are those of the locked limits, with nominal resistors and capacitors, which no switch uses. Two crossings of the specification's ranges were run as well: ss at 1.62 V and 70 C, and ff at 1.62 V and 70 C.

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

`benches/topplate_leak.sp` holds `smp_top` low, sweeps the p-side top plate from 0.4 to 1.4 V and mirrors the n side about `vcm`. `leak_max_pa` is the larger leakage of one switch over the sweep and `leak_diff_max_pa` the largest difference between the two sides. The same deck gives the leakage seen at a floating bottom plate (`leak_bit_max_pa`, all gates off), the current that the off gates of the selector draw from the narrow pair (`leak_sel_off_pa`), and the top-plate step of one switch on 20 pF when `smp_top` falls with a 5 ns edge (`inject_top_uv`). The deck sets abstol = 1e-16 and gmin = 1e-15.

| figure | ss_cold | tt | ff_hot | ss, 1.62 V, 70 C | ff, 1.62 V, 70 C |
|---|---|---|---|---|---|
| `leak_max_pa` | 0.0015 | 0.0036 | 0.243 | 0.243 | 0.243 |
| `leak_diff_max_pa` | 0.0010 | 0.0010 | 0.0056 | 0.0011 | 0.0056 |
| `leak_bit_max_pa` | 0.036 | 0.035 | 0.435 | 19.4 | 3019 |
| `leak_sel_off_pa` | 0.0005 | 0.0034 | 0.371 | 0.370 | 0.306 |
| `inject_top_uv` | -45.4 | -61.0 | -79.9 | -48.0 | -55.0 |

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

## Simulation hazards

- The default gmin of ngspice puts 1 pS across every junction. With it, the leakage deck reads 1.0 pA of difference between the sides at ff_hot (1.64 pA for one switch), close to the 1.5 pA target. Any deck that judges leakage or droop must lower gmin.
- A gmin of 1e-18 with abstol = 1e-18 fails to converge in the DC sweep at 0 C, and the sweep then returns unconverged points (nA where fA are right) with only a warning in the log. 1e-15 converges at every corner run here.
