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

RESULTS_TABLE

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
| `make converter` | synthesises the logic, runs the whole converter on transistors at tt and prints its codes, `error_lsb` and `power_nw` |
| `make check` | runs the tests (measurement code, RTL bench) and `signoff run` on `signoff/angle_range.toml` |

`make check` is the test command, and `.ci/run` calls it. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which CI prints.
