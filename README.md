# angle-range

angle-range is a 10-bit, 1.024 kS/s fully differential SAR ADC for the biopotential channel of an ECG and EEG sensor chip on SKY130. Reference scaling gives two input ranges. The `narrow` pin switches both capacitor DACs from the wide bench reference pair (1.0 V differential full scale, 977 uV LSB) to the narrow pair (0.25 V, 244 uV LSB), so a small EEG signal keeps most of its resolution. The converter runs from a 32.768 kHz clock, 32 cycles a sample, from 1.62 to 1.98 V and 0 to 70 C, with no trim.

```
            vinp ──► bit_switch x11 ──► cdac (p) ──top_p──┐        ┌──► comparator ──► cmp ─┐
 refp_wide ─┐                 ▲ refp/refn      top_p ◄── topplate_switch ◄── vcm            │
 refn_wide ─┼─► range_select ─┤                                                            ▼
 refp_narrow┤                 ▼ refp/refn      top_n ◄── topplate_switch ◄── vcm       sar_logic ──► dout[9:0], dout_narrow, eoc
 refn_narrow┘   vinn ──► bit_switch x11 ──► cdac (n) ──top_n──┘                            ▲
                         ▲ smp conv dp/dn                                    clk rst_n narrow
                         └──────────────────────────── sar_logic ──────────────────────────┘
```

The input is sampled on the bottom plates of two binary-weighted arrays of 1024 `cap_mim_m3_1` units (19.8 fF at tt). The top plates are held at `vcm` by leakage-controlled switches that open half a cycle before the input gates. Conventional charge redistribution then searches the code, one decision a cycle, with a two-stage dynamic comparator (integrating preamp, regenerative latch, NAND SR latch). The SAR control is synthesised from SystemVerilog to `sky130_fd_sc_hd` cells.

## Results

All figures are from the schematic. Rows marked `signoff run` come from the whole sign-off run of a clean clone (`.ci/run`, verdict SIGNOFF OPEN). Other rows name their run. Rows not yet measured are listed in `signoff/pending`. The converter and offset decks are not yet in the sign-off configuration, because their runs on transistors exceed CI's time.

| figure | specification | result | corner | run |
|---|---|---|---|---|
| differential top-plate droop | <= 100 uV | 1.8 uV | ff_hot | `signoff run`, `droop` deck |
| comparator input-referred noise, estimate from .noise | <= 150 uV rms | 90.2, 82.9, 101.8 uV rms | tt, ss_cold, ff_hot | `signoff run`, `comparator_noise` deck |
| comparator energy a decision | | 1.62 pJ | tt | `comparator_noise` deck, `signoff sim` |
| comparator offset sigma, 17 seeds | | 0.99 mV (mean -0.42 mV) | tt | block mismatch run outside signoff |
| bit switch and selector on-resistance, 0.6 to 1.2 V | <= 20 kOhm (design target) | 11.3 kOhm | ss_cold | `signoff run`, `switch_ron` deck |
| top-plate switch leakage difference | <= 1.5 pA (design target) | 0.006 pA | ff_hot | `signoff run`, `topplate_leak` deck |
| logic bench failures, RTL and gate netlist | 0 | 0 | none | `signoff run`, `logic` bench |
| outputs unknown after reset | 0 | 0 | none | `signoff run`, `logic` bench |
| SAR logic power on transistors, one frame | | 50.6 nW | tt | 40-cycle logic deck outside signoff, gear, reltol 1e-4, trtol 1 |
| code error of the whole converter, four frames | <= 1 LSB | not yet recorded | tt, ss_cold, ff_hot | `converter` deck |
| power of the whole converter | <= 350 nW | not yet recorded | tt | `converter` deck |
| converter offset, 30 samples, mean plus three sigma | <= 6 mV | not yet recorded | tt | `offset` deck |
| whole converter, one narrow frame at zero input, no mismatch | | code 512 with `dout_narrow` = 1, offset 0.12 mV (half an LSB of resolution) | tt | `make offset` with `--samples 0` (`signoff sim`) |

## CPU time

| run | CPU |
|---|---|
| `droop` deck, front end for four frames, chosen options | 8.9 min |
| `comparator_noise` deck | 10 s |
| whole `signoff run` without the converter and offset decks | 7.7 min of wall time on 8 cores |
| `switch_ron` and `topplate_leak` decks | about 7 s each |
| SAR logic alone, 40 cycles, chosen options | 7.0 min |
| `converter` deck at tt, chosen options | more than 100 min (not finished when recorded) |
| `offset` deck, one sample at tt, chosen options | 35.5 min |
| netlist expansion of the whole converter | about 140 s a run |

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one block a file (hand-written), `cdac.spice` typed out by `cdac.py`, and the top level `angle_range.spice` |
| `rtl/`, `tb/` | SAR logic, its synthesis script and its Icarus bench |
| `scripts/` | the writer of the logic's SPICE netlist of kit cells |
| `benches/` | ngspice decks, `droop.sp` typed out by `droop_deck.py` |
| `model/` | measurement code of the converter benches |
| `design/` | gm/ID tables and their generator |
| `signoff/` | sign-off configuration, the locked limits copy and `pending` |
| `doc/` | block notes, design review, design failure notes |
| `tests/` | tests of the measurement code and their cases |

## Tools

The project needs ngspice, Yosys (with `read_slang`), Icarus Verilog, Python 3 with NumPy and pytest, the sky130A kit under `$PDK_ROOT`, and `signoff`, the machine's sign-off command. `.ci/run` installs the Python packages and checks for the rest.

## Use

| command | what it does |
|---|---|
| `make converter` | synthesises the logic, runs the whole converter on transistors at tt and prints its codes, `error_lsb` and `power_nw` (not yet seen to finish) |
| `make offset` | runs the offset deck with its 30 mismatch samples at tt |
| `make check` | runs the tests (measurement code, RTL bench) and `signoff run` on `signoff/angle_range.toml` |

`make check` is the test command, and `.ci/run` calls it. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which CI prints.
