# Crossings

The sign-off corners tie the slow and fast process corners to opposite ends of the supply and temperature ranges, with the passives that move with them: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high R and C) and ff_hot (ff, 1.98 V, 70 C, low R and C). The specification allows 1.62 to 1.98 V and 0 to 70 C at any process, so we run the shortest bench of each block once more at the crossings that those corners leave out. These runs are outside CI.

| crossing | devices | supply (V) | temperature (C) | R and C | how it is run |
|---|---|---|---|---|---|
| `ff_1v62_hot` | ff | 1.62 | 70 | low | ff_hot with `--at vdd=1.62` |
| `ss_cold_low_rc` | ss | 1.62 | 0 | low | own corner in the generated configuration |
| `ff_hot_high_rc` | ff | 1.98 | 70 | high | own corner in the generated configuration |
| `ss_1v98_hot` | ss | 1.98 | 70 | high | ss_cold with `--at vdd=1.98 --at temp=70` |
| `ff_1v62_cold` | ff | 1.62 | 0 | low | ff_hot with `--at vdd=1.62 --at temp=0` |

The last two crossings keep the passives of the sign-off corner with the same devices. The only kit passives in the blocks are `cap_mim_m3_1` capacitors (the DAC units and the comparator's two integration capacitors). The estimated wire loads are plain capacitors and do not follow the corner. The switches have no passives, so their figures at the two passive crossings equal those of the sign-off corner with the same devices, supply and temperature.

## Benches

| block | bench | CPU a run |
|---|---|---|
| front end (DAC, switches, comparator) | `droop` | 6.2 to 7.1 min |
| comparator | `comparator_noise` | 16 s |
| bit switch, range selector, top-plate switch | `switch_ron` | 2 s |
| top-plate switch, bit switch, range selector | `topplate_leak` | 2 s |

| comparator | `kickback` | 2.0 to 2.2 min |

Run X1 was made on the comparator's schematic with its kickback fix, before its layout was drawn and before the switch drivers got their long PMOS. Run X9 repeats every crossing with the comparator as extracted from its layout, the long driver PMOS and the kickback bench.

## How they are run

`make crossings` runs `scripts/crossings.py` from the project's root. For each bench and crossing it calls `signoff sim` once with `--corner`, one ngspice thread, two runs at a time, and its own output folder under `build/crossings/runs/`. signoff supplies the models, temperature, supply, corner parameters and its fixed seed (1), exactly as in sign-off.

- Supply and temperature crossings run on `signoff/angle_range.toml` itself, with the sign-off corner of the same devices and passives moved by `--at`.
- A corner with other passives exists only in a configuration, so the script types out `build/crossings/angle_range_crossings.toml`: the sign-off configuration with the locked limits typed in place of the `include` line, and the corners `ss_cold_low_rc` and `ff_hot_high_rc` added. Its rows, benches, cells and simulator options are those of sign-off.

Every row of the configuration whose figure a bench prints is judged by signoff at the crossing, whatever corners the row names in sign-off. The table takes the limit and the verdict from signoff's own row line. The target fails when a run does not finish, when signoff reports an error, when a bench leaves out one of its figures or a row is not judged, and when a row is missed. It prints the table of figures with the CPU of each run below it, and writes both to `build/crossings/crossings.md`.

## Results

All figures are from the schematic, ngspice-45 on one thread, with the sign-off simulator options. Runs:

- X1: `make crossings`, the five crossings.
- X2: `signoff sim signoff/angle_range.toml droop comparator_noise switch_ron topplate_leak --corner tt,ss_cold,ff_hot -j 2`, the sign-off corners for comparison.
- X9: `make crossings` again, the five crossings with the extracted comparator, the long driver PMOS and the kickback bench.

No block stops working and no row's limit is missed at any crossing, in X1 or in X9.

### Extracted comparator (X9)

In X9 every bench simulated the comparator as extracted from its layout and the other blocks from their schematics. The sign-off corners are from the clean-clone sign-off run C2 of the README, and the comparator's offset, decision time and energy at tt from run L1 of the comparator note, on the same netlists.

| figure | limit | tt | ss_cold | ff_hot | ff_1v62_hot | ss_cold_low_rc | ff_hot_high_rc | ss_1v98_hot | ff_1v62_cold |
|---|---|---|---|---|---|---|---|---|---|
| `droop_uv` | 100 uV | | | 3.4 | 4.0 | 9.8 | 2.2 | 2.0 | 13.5 |
| `noise_uv` (uV rms, estimate from .noise) | 150 | 79.0 | 74.0 | 88.1 | 97.5 | 81.3 | 80.3 | 80.1 | 81.1 |
| `offset_mv` | | -0.005 | | | -0.003 | -0.001 | -0.006 | -0.007 | 0.000 |
| `decision_us` | | 0.54 | | | 0.56 | 0.66 | 0.53 | 0.69 | 0.50 |
| `energy_pj` | | 3.42 | | | 2.76 | 2.43 | 5.11 | 4.90 | 2.48 |
| `kickback.smallest_uv` | 61 uV | 25.3 | 10.6 | 45.0 | 28.2 | 12.8 | 36.6 | 23.4 | 24.2 |
| run | | C2, L1 | C2 | C2 | X9 | X9 | X9 | X9 | X9 |

The switch figures of X9 equal those of X1 below to the last digit shown (`inject_top_uv` within 1 uV), because the long PMOS sit in the drivers, not in the switched paths. The droop at the crossings fell by about half with the extracted comparator, and it still rises at low supply, as the next section describes for X1. X9 took 39 CPU minutes, 10.6 of them in the kickback bench.

The tables below hold X1, on the comparator's schematic.

### Droop (front end)

| figure | limit | tt | ss_cold | ff_hot | ff_1v62_hot | ss_cold_low_rc | ff_hot_high_rc | ss_1v98_hot | ff_1v62_cold |
|---|---|---|---|---|---|---|---|---|---|
| `droop_uv` | 100 uV | 13.9 | 12.2 | 11.1 | 16.1 | 17.0 | 8.0 | 5.5 | 24.4 |
| run | | X2 | X2 | X2 | X1 | X1 | X1 | X1 | X1 |

### Comparator

| figure | limit | tt | ss_cold | ff_hot | ff_1v62_hot | ss_cold_low_rc | ff_hot_high_rc | ss_1v98_hot | ff_1v62_cold |
|---|---|---|---|---|---|---|---|---|---|
| `noise_uv` (uV rms, estimate from .noise) | 150 | 81.9 | 76.4 | 91.8 | 101.8 | 84.7 | 83.0 | 82.8 | 84.5 |
| `offset_mv` | | < 0.001 | < 0.001 | < 0.001 | < 0.001 | < 0.001 | < 0.001 | < 0.001 | < 0.001 |
| `decision_us` | | 0.49 | 0.64 | 0.42 | 0.50 | 0.58 | 0.49 | 0.63 | 0.44 |
| `integration_ns` | | 295 | 356 | 260 | 256 | 282 | 327 | 425 | 213 |
| `energy_pj` | | 3.14 | 2.46 | 4.22 | 2.52 | 2.21 | 4.70 | 4.50 | 2.26 |
| `idle_pa` | | 615 | 619 | 611 | 610 | 619 | 611 | 633 | 556 |
| run | | X2 | X2 | X2 | X1 | X1 | X1 | X1 | X1 |

### Switches

| figure | limit | tt | ss_cold | ff_hot | ff_1v62_hot | ss_cold_low_rc | ff_hot_high_rc | ss_1v98_hot | ff_1v62_cold |
|---|---|---|---|---|---|---|---|---|---|
| `ron_max_kohm` | 20 kOhm | 4.32 | 11.25 | 2.27 | 4.30 | 11.25 | 2.27 | 4.31 | 4.47 |
| `ron_bit_vin_kohm` | | 4.32 | 11.25 | 2.27 | 4.30 | 11.25 | 2.27 | 4.31 | 4.47 |
| `ron_bit_refp_kohm` | | 4.32 | 11.25 | 2.27 | 4.30 | 11.25 | 2.27 | 4.31 | 4.47 |
| `ron_bit_refn_kohm` | | 4.32 | 11.25 | 2.27 | 4.30 | 11.25 | 2.27 | 4.31 | 4.47 |
| `ron_sel_refp_wide_kohm` | | 2.05 | 5.11 | 1.10 | 2.08 | 5.11 | 1.10 | 1.97 | 2.18 |
| `ron_sel_refn_wide_kohm` | | 2.05 | 5.11 | 1.10 | 2.08 | 5.11 | 1.10 | 1.97 | 2.18 |
| `ron_sel_refp_narrow_kohm` | | 2.05 | 5.11 | 1.10 | 2.08 | 5.11 | 1.10 | 1.97 | 2.18 |
| `ron_sel_refn_narrow_kohm` | | 2.05 | 5.11 | 1.10 | 2.08 | 5.11 | 1.10 | 1.97 | 2.18 |
| `ron_top_kohm` (at `vcm`) | | 2.67 | 90.9 | 1.19 | 6.69 | 90.9 | 1.19 | 1.80 | 9.69 |
| `leak_diff_max_pa` | 1.5 pA | 0.0010 | 0.0010 | 0.0056 | 0.0056 | 0.0010 | 0.0056 | 0.0011 | 0.0010 |
| `leak_max_pa` | | 0.0036 | 0.0015 | 0.243 | 0.243 | 0.0015 | 0.243 | 0.243 | 0.0015 |
| `leak_bit_max_pa` | | 0.035 | 0.036 | 0.435 | 3019 | 0.036 | 0.435 | 0.314 | 20.9 |
| `leak_sel_off_pa` | | 0.0034 | 0.0005 | 0.371 | 0.306 | 0.0005 | 0.371 | 0.371 | 0.0003 |
| `inject_top_uv` | | -71.0 | -44.7 | -108.4 | -62.3 | -44.7 | -108.4 | -89.4 | -55.2 |
| run | | X2 | X2 | X2 | X1 | X1 | X1 | X1 | X1 |

The `switch_ron` row is judged at ss_cold in sign-off and the `topplate_leak` row at ff_hot. At the crossings signoff judged both, and both are met.

### CPU

CPU seconds a run in X1, from the operating system's account of each `signoff sim` and its ngspice. X1 took 19.6 minutes of wall time and 35.3 CPU minutes. We ran `make crossings` a second time with the script as committed, beside a CI run on the same machine. Every figure came out the same, and each droop run took 1.4 to 1.7 times the CPU below.

| crossing | `droop` | `comparator_noise` | `switch_ron` | `topplate_leak` | total |
|---|---|---|---|---|---|
| `ff_1v62_hot` | 371.0 | 15.8 | 2.2 | 2.1 | 391.1 |
| `ss_cold_low_rc` | 421.7 | 16.4 | 1.9 | 2.2 | 442.2 |
| `ff_hot_high_rc` | 390.0 | 15.8 | 2.2 | 2.1 | 410.0 |
| `ss_1v98_hot` | 425.6 | 15.9 | 1.9 | 2.2 | 445.6 |
| `ff_1v62_cold` | 415.2 | 15.7 | 2.0 | 2.2 | 435.0 |

## Observations

### Droop rises at low supply in one case

The droop deck converts four inputs. At every condition run, three of them stay between 1.0 and 2.2 uV, and the figure is set by the third case (input -0.49 V, common mode `vcm` - 0.1 V). That case gives 11 to 14 uV at the sign-off corners and grows as the supply falls: at ff from 11.1 uV at 1.98 V to 16.1 uV at 1.62 V and 70 C and 24.4 uV at 1.62 V and 0 C. Low capacitance raises it too (ss_cold 12.2 uV, the same with low R and C 17.0 uV). It is a quarter of the limit at worst.

It is not leakage. The crossing with the least leakage (ff, 1.62 V, 0 C) gives the largest figure, and ss_cold gives 12.2 uV where the top-plate switch leaks 1.5 fA. We ran four more droop decks at ff, 1.62 V and 0 C through `signoff sim`, with configurations and decks under `build/` that are not kept in the project:

| run | change | `droop_uv` | third case (uV) | CPU |
|---|---|---|---|---|
| X3 | every tolerance ten times tighter (reltol 1e-5, abstol 1e-14, vntol 1e-8, chgtol 1e-16) | 24.2 | 24.2 | 23.2 min |
| X4 | comparator as first landed, before the precharge delay, the cascodes and the three-device tail | 1.3 | 1.3 | 6.7 min |
| X5 | extra reads of the top plates and the comparator's tail node in the third case | 24.4 | 24.4 | 7.9 min |
| X6 | extra reads of the comparator's cascode nodes `dap` and `dan` and its tail node at both reads of every case | 24.4 | 24.4 | 8.5 min |

So the figure is not numerical, and it came with the comparator's latest change. The cause is the comparator's memory of the input step ahead of the third frame:

- The deck reverses the input from +0.49 V to -0.49 V and moves its common mode down by 0.2 V half a cycle before the frame starts, while the top plates still float after the second frame. The top plates follow the bottom plates by 0.98 of the step (X5, at the next common-mode step), so `top_p` falls to about 0.22 V and `top_n` rises to about 1.18 V until the top-plate switches close 1.5 cycles later. For that time the comparator is in reset with about 0.96 V across its input pair.
- That leaves the cascode nodes apart. At the first read, 19 cycles later, `dap` is at 1.234 V and `dan` at 1.330 V (X6). In the other three cases they agree within 1 uV at the first read, and in all four cases within 15 uV at the second read, once ten decisions have passed.
- The 96 mV difference couples into the top plates through the input pair, most likely its gate to drain capacitance. The top plates are sampled with it, and it is gone by the end of the conversion, so the differential top-plate voltage moves by 25 uV with no charge lost. X5 shows the move complete 0.2 cycles after `conv` falls and unchanged, within 1 uV, over the next 1.75 cycles while the tail node rises from 0.585 to 0.740 V.

The first-landed comparator precharged the pair's drains directly, so it held no such state. In the converter the same memory acts on the sampled charge whenever a large input step reaches the floating top plates before they are reset. The droop row holds at every condition run, so the circuit is left as it is and the effect is recorded here for the comparator's next revision.

### Comparator supply current between decisions

`idle_pa` reads 556 to 633 pA at every condition, cold ones included, so it is no longer leakage. A deck of the comparator alone after one decision (X7, not kept) drew 637 pA at tt in the bench's window (5 to 14 us after `clkc` falls), 76 pA after 100 us and 41 pA after 2 ms, and 642, 71 and 35 pA at ss_cold. Its tail node rose from 0.56 to 0.68 V over that time. So the figure reads the tail node recharging through the input pair after each decision, not a static current.

### Bit-switch leakage at low supply and 70 C

At ff, 1.62 V and 70 C a floating bottom plate leaks 3.0 nA (`leak_bit_max_pa`), against 0.44 pA at ff_hot and 21 pA at ff, 1.62 V and 0 C. The current flows through the off `pfet_01v8_lvt` of the gates, whose gate at 1.62 V is only 0.22 V above a 1.4 V bottom plate. A bottom plate floats only in cycle 20 and the top-plate charge does not depend on it (Switches, Leakage and injection), and the droop at that crossing (16.1 uV) is below that at 1.62 V and 0 C, where this leakage is small.

### Other figures

- The comparator's noise is highest at ff, 1.62 V and 70 C (101.8 uV rms). High capacitance lowers it (83.0 uV at ff, 1.98 V, 70 C with high R and C, against 91.8 uV at ff_hot) and low capacitance raises it (84.7 uV against 76.4 uV at ss_cold).
- The comparator's decision takes at most 0.64 us (ss_cold), far inside the half cycle of 15.3 us.
- The comparator's energy a decision reaches 4.70 pJ at ff, 1.98 V, 70 C with high R and C, and is 3.14 pJ at tt.
- The switch figures depend on devices, supply and temperature only. The worst on-resistance stays at ss_cold (11.25 kOhm), and the top-plate switch at `vcm` is 9.7 kOhm at ff, 1.62 V and 0 C against 90.9 kOhm at ss_cold.

## Rows for ff at 1.62 V and 70 C

The configuration holds the first crossing as rows with `corners = ["ff_hot"]` and `at = {vdd = 1.62}`: `function_low_supply`, `droop_low_supply`, `comparator_noise_low_supply`, `topplate_leak_low_supply` and `kickback_low_supply`, each with its sign-off row's limit. They add one run of each bench in sign-off, about 22 CPU minutes for the converter, 6 for droop, 2 for kickback and less than a minute for the others. In the sign-off run C2 of the README they gave 0 LSB, 4.0 uV, 97.5 uV rms, 0.0056 pA and 28.2 uV, the figures of X9 and X10.

X8 is `signoff sim signoff/angle_range.toml converter --corner ff_hot --at vdd=1.62`, then with four co-simulated frames. Every code came out right (`error_lsb` 0). The front end drew 239.3 nW from `vdd` and 16.8 nW from `refp_wide`. X10 repeats it with the seven frames, the extracted comparator and the long driver PMOS. Every code came out right again, and the front end drew 36.3 nW from `vdd` and 16.7 nW from `refp_wide`. The power figure itself is printed at tt alone, so signoff reported the power rows as not measured in these runs.

## Not run

- The converter at the crossings other than ff at 1.62 V and 70 C, and the offset deck at every crossing.
- Mismatch samples at the crossings.
- The converter model at the crossings.
- ss at 1.62 V and 70 C, and tt at the ends of the supply and temperature ranges.
