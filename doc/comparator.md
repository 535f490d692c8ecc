# Comparator

## Design

The comparator is a two-stage dynamic comparator with an integrating preamp. While `clkc` is low, two PMOS devices precharge the integration nodes `dip` and `din` to `vdd`, the latch outputs `lp` and `ln` are held at ground by `xmrp` and `xmrn`, and the NAND SR latch holds the last decision. Nothing conducts but leakage. When `clkc` rises, the tail switch turns on and the input pair draws its current through the precharge devices, which still hold `dip` and `din` at `vdd`. About 110 ns later (tt) the delayed clock `clkd` releases them, and the pair discharges the integration nodes through two cascodes. Each node carries a 133 fF MIM capacitor and about 65 fF of device capacitance. The side with the higher input falls faster. As the nodes approach threshold, `xmrp` and `xmrn` let go of the latch outputs and the latch regenerates from their current difference. The output that rises pulls its SR input low through an inverter, so `q` is set or cleared once and holds through the next reset.

| port | direction | function |
|---|---|---|
| `inp`, `inn` | in | top plates (`inp` to `top_n`, `inn` to `top_p`) |
| `clkc` | in | evaluates while high |
| `q`, `qb` | out | `q` = 1 when `inp > inn`, held while `clkc` is low |
| `vdd`, `vss` | supply | |

The inputs float on the top plates, and near either end of the range the two DAC sides return a common-mode current from them through different resistance, so any common-mode charge that the comparator draws during integration becomes a differential error. Three choices keep that charge out of the integration (see the failure note on comparator kickback).

- The precharge delay. In reset the pair's leakage lifts the tail to about 0.7 V, and the tail falls 0.4 V when the tail switch closes. The pair's turn-on charge then leaves the inputs within about 30 ns. `clkd` follows `clkc` through a slow falling node (`clkx`, pulled down by a stack of four long nfets onto a MOS capacitor) and a skewed inverter, so integration starts after the step has passed. The rising edge of `clkx` is fast, so reset is not delayed. `clkx` also switches the latch supply, which then flows only during integration.
- The cascodes `xmc1` and `xmc2`, with their gates on `vdd`, hold the pair's drains while the integration nodes fall from `vdd`, so less of the ramp reaches the gates through their overlap.
- A slow ramp with little overlap. The tail limit is a stack of three long devices, the pair is 16/2 (the same area as 32/1, half the overlap) and the integration capacitors are 8 x 8 um.

Two choices set the energy. The tail current goes through long NMOS devices whose gates are tied to `vdd`, in series with a small clocked switch, so the clock drives little gate. The latch supply is limited in the same way, because its current flows into `xmrp` and `xmrn` for the whole integration. The input inverters of the SR latch have long channels, which keeps their crowbar current small while both latch outputs rise together before regeneration.

We use a regular-threshold input pair. The kit's matching constant for threshold voltage is 3.36 mV um for `nfet_01v8` and 5.46 mV um for `nfet_01v8_lvt`, and the pair difference is that constant times the square root of 2 over the gate area. The budget of 1.2 mV pair sigma (angle-range architecture, Budgets) therefore needs 16 um^2 a device in the regular device but 41 um^2 in the low-threshold one, with 2.6 times its channel charge, which is recharged from `vdd` every decision. We size it at 32 um^2 a device so that its flicker noise stays small next to the thermal noise.

## Sizing

| device | W/L (um) | reason |
|---|---|---|
| `xm1`, `xm2` | 16/2, nf = 2 | 0.84 mV pair sigma and low flicker noise, half the gate-drain overlap of 32/1 |
| `xmc1`, `xmc2` | 4/0.5 | cascodes, gates on `vdd`, hold the pair's drains while the nodes fall |
| `xmt1` to `xmt3` | 0.42/8 each | tail limit, gates on `vdd`. A slow ramp keeps the overlap current small |
| `xmts` | 0.42/0.5 | tail switch, long for leakage at ff_hot |
| `xmpp`, `xmpn` | 0.42/0.15 | precharge of 200 fF in far less than half a cycle |
| `xcp`, `xcn` | MIM 8 x 8 | 133 fF, integration capacitance for noise and ramp rate |
| `xmd2` to `xmd5`, `xmdc` | 0.42/10 each, 2/6 | precharge delay, 98 to 145 ns over the corners, against a tail step of about 30 ns |
| `xmd1`, `xmd6`, `xmd7` | 0.42/0.5, 1/0.5, 0.42/1 | fast reset edge, and an inverter with a low trip point |
| `xmrp`, `xmrn` | 0.5/2 | 1 um^2, 4.7 mV sigma, which is 0.18 mV at the input after a preamp gain of 27 |
| `xmlnp`, `xmlnn` | 1.1/2.5 | 2.75 um^2, latch offset budget (Design review of the architecture, finding B4) |
| `xmlpp`, `xmlpn` | 1.9/4 | 7.6 um^2, latch offset budget (Design review of the architecture, finding B4) |
| `xmls`, `xmll` | 0.42/0.5, 0.42/10 | latch supply switch and limit |
| SR latch inverters | 0.42/1 | crowbar current while both latch outputs rise |
| SR latch NANDs | 0.42/0.5 | leakage at ff_hot, 4 nA with L = 0.15 |

## Noise estimate

ngspice has no periodic noise analysis, so `noise_uv` is an estimate from .noise of the preamp held at its integration operating point. A second copy of the comparator in the bench has `clkc` high and both integration nodes held by sources at the voltage that `dip` passes at mid-integration in a 0.1 mV decision. Its inputs sit at `vcm` through 1 kOhm with 20 pF. The current noise into the held nodes is weighted by 1/(1 + (pi f T)^2), which has the noise bandwidth 1/(2T) of an integration over T. It is integrated from 1 Hz to 1 GHz and referred to the input by the transconductance at 1 Hz. T runs from `clkd` rising, when the integration nodes are released, to the first latch output leaving ground (10% of `vdd`). Latch noise, which is divided by the preamp gain, is not included.

## Results

All figures are from the schematic with junction areas and no wire loads, made by `signoff sim` with the configuration's simulator options.

- R1: `comparator_noise` deck at each corner.
- R2: `kickback` deck at each corner.
- R3: the kickback deck at each corner with the options of the tolerance study (see the tolerance study).

| figure | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| input-referred noise, estimate from .noise (uV rms) | 81.9 | 76.4 | 91.8 | R1 |
| offset without mismatch (mV) | < 0.001 | < 0.001 | < 0.001 | R1 |
| decision time, 0.1 mV, worse sign (us) | 0.49 | 0.64 | 0.42 | R1 |
| precharge delay, `clkc` to `clkd` (ns) | 112 | 145 | 98 | R1 |
| integration time T (ns) | 295 | 356 | 260 | R1 |
| energy a decision, clock input included (pJ) | 3.14 | 2.46 | 4.22 | R1 |
| supply current 5 to 14 us after a decision, the tail recharging through the pair (nA) | 0.62 | 0.62 | 0.61 | R1 |
| smallest input decided rightly in both signs, 4 and 8 kOhm returns, before the deck took out the comparator's own trip point (uV) | 21.8 | 8.6 | 40.1 | R2 |

The kickback figure is the same, to the bisection's 0.37 uV, with the default trtol and with every tolerance ten times tighter (R3). On the extracted comparator the clean-clone sign-off run that the README records gave 25.3, 10.6 and 45.0 uV at tt, ss_cold and ff_hot, each net of the comparator's own trip point with equal returns.

The energy at 10 decisions a frame and 1.024 kS/s is 32 nW at tt, against the comparator's 10 nW budget. The integration capacitance and the slow ramp follow from the noise target and the kickback, so we accept it while the power row holds with margin.

The offset with mismatch is judged on the whole converter by the `offset` bench (30 samples), in which the extracted comparator draws its own mismatch with the rest of the front end. Its offset under mismatch alone is under Offset under mismatch (run L5). The earlier runs over the common-mode window and with mismatch on the schematic comparator alone were made on the circuit before the kickback fix and are not repeated here.

## Layout

`layout/comparator.py` draws the comparator with its SR latch as one cell, `comparator`, in gdstk (`make layout` writes `build/gds/comparator.gds`). The cell is 25.75 um wide and 40.47 um tall, 1042 um^2, and the capacitor band along its top takes 23% of that.

![Comparator layout](comparator_layout.png)

The plot is drawn by `make layout-plot` from the GDS that run L1 checked.

From the bottom up the cell holds:

| band | devices |
|---|---|
| substrate taps | p-tap row along the bottom and up both sides to the well edge, all `vss` |
| delay stack | `xmd2` to `xmd5`, two rows of two 10 um gates on one poly comb, so `clkc` lands once |
| tail | `xmt1` and `xmt2` in one row, `xmt3` and the tail switch `xmts` in the row below |
| input pair | `xm1` and `xm2` on two diffusions in one row, with a dummy finger at each end and one between the halves |
| cascodes | `xmc1` and `xmc2`, with the delay capacitor `xmdc` to the left |
| latch, n side | `xmrp` and `xmrn`, then `xmlnp` and `xmlnn` |
| well edge | `xmlpp` and `xmlpn` on gates shared with `xmlnp` and `xmlnn`, the clock inverter `xmd6` and `xmd7` to the left, the SR latch to the right with its n devices below the edge and its p devices above on shared gates |
| n well | latch supply `xmls` and `xmll`, precharge `xmpp` and `xmpn`, `xmd1`, and an n-tap row on `vdd` |
| capacitors | `xcp` (left, `dip`) and `xcn` (right, `din`), 8 x 8 um side by side on one met3 plate on `vss` |

Gates are joined on li, and source and drain strips carry li and met1 straps. Met2 runs across the cell and met3 runs up it. The met3 trunks carry `clkc` and `clkx` at the left edge, `vdd` at the right edge, and `dip` and `din` at 3.5 um either side of the axis. Each trunk ends more than 1.34 um short of the capacitors, and met4 takes `dip` and `din` to the top plates. Two `vss` lines on met3 run 1 um outside the `dip` and `din` trunks, and two met4 tracks take `lp` and `ln` to the SR latch. Every port (`inp`, `inn`, `clkc`, `q`, `qb`, `vdd`, `vss`) is labelled on met1 in the top cell, and so are `dip`, `din`, `clkd`, `lp` and `ln`, which the `comparator_noise` deck probes.

### Matching

The kit's Magic extraction couples wires up to 8 um apart, so a difference anywhere near a node of the pair shows in its extracted capacitance. We draw each node's wiring so that its counterpart meets the same neighbours.

- The input pair is a common-centroid row A B B A of 8/2 fingers, `xm1` on A and `xm2` on B, on two diffusions mirrored about the axis. Each diffusion holds one A and one B finger around a tail strip, so every drain is an end strip 0.29 um wide, and `dap` and `dan` carry the same junction area (4.64 um^2) and the same perimeter.
- A dummy finger on its own diffusion lies beyond each end and between the halves, with gate, source and drain on `vss`, so LVS drops all three. Their strips carry li over their whole length, so every drain strip faces `vss` li 0.59 um away on its outer side. A dummy that shared the diffusion of a drain would have its source and drain on that drain and its gate on `vss`, which LVS keeps as a device.
- The pair, the cascodes, `xmrp` and `xmrn`, both latch pairs, the precharge pair and the two capacitors are mirrored about one vertical axis.
- `dap` and `dan` each join their two strips on a met2 bar across the top of the pair. The two bars lie between two `vss` shields on met2, so each bar has the other on one side and a shield on the other. Both rise to the cascodes on met1, 1.145 um either side of the axis. Each bar and each riser crosses the other node once, and every drain strip carries the same contact stack at both bar heights. The `dan` bar runs 0.3 um past the outer strips at each end, which makes up the `vss` that the tap columns add to the outer strips of `dap`. The tail bar crosses all four drains.
- Each signal that crosses one of the `dip` and `din` trunks crosses the other (`lp`, `ln`, `clkd`, `clkx` and the `vss` bar under the latch). The met3 `vss` lines 1 um outside the trunks screen `dip` and `din` alike from the clock inverter on the left and from the SR latch on the right.
- The SR latch follows the regenerative latch and sits beside it, off the axis. `lp` and `ln` reach its input inverters on two met4 tracks of the same length. The tracks swap on the axis, `lp` passing under `ln` on met3, so over the latch each is the mirror of the other. A dummy drop on `ln` mirrors the drop of `lp` to its inverter.

The extracted wiring on each node, and its coupling to the clock nets and to the outputs, is (L1):

| nodes | wiring (fF) | to `clkc` (fF) | to `clkx` (fF) | to `clkd` (fF) | to `q` and `qb` (fF) |
|---|---|---|---|---|---|
| `dap`, `dan` | 5.77, 5.77 | 0, 0.001 | 0.023, 0.002 | 0, 0 | 0, 0 |
| `dip`, `din` | 11.96, 11.98 | 0.003, 0 | 0.194, 0.163 | 0.104, 0.102 | 0, 0 |
| `lp`, `ln` | 8.78, 8.74 | 0, 0 | 0.041, 0.028 | 0.184, 0.160 | 0.060, 0.035 |

With a 1 fF capacitor added from one node of the extracted netlist to `vss`, the offset at tt moves by 0.08 mV at `dap`, 0.25 mV at `dip` and 0.04 mV at `lp` (L3). The systematic offset is now below 0.01 mV at every corner (L1), against 0.099, 0.035 and 0.173 mV at tt, ss_cold and ff_hot for the drawing before these changes (L4). The first drawing read 0.35 mV, and the failure note "Systematic offset of the first comparator layout" records both steps.

### Checks

The layout has no DRC error in the kit's KLayout deck or in Magic's full rules, and netgen matches it to `spice/comparator.spice`, 40 devices and 7 ports as signoff counts them, with the three dummies dropped (L1). Antenna and density rules were not run. Magic extracts 116.5 fF of wiring capacitance, without wire resistance.

### Extracted figures

- L1: `make signoff-comparator`, which runs `signoff run signoff/comparator.toml`, in the working tree, SIGNOFF PASS. It ran DRC, LVS, the extraction, `benches/comparator_noise.sp` on the extracted netlist at each corner and the planted layout fault, in 22 s of wall time and 66 s of CPU. No lock was beside the tree, so the lock was not compared.
- L2: `signoff sim signoff/comparator.toml comparator_noise --corner C --schematic` at each corner, on the schematic of the present circuit.
- L3: the tt deck of L1, rerun in ngspice with a 1 fF capacitor from one node of the extracted netlist to `vss`.
- L4: `signoff sim signoff/comparator.toml comparator_noise --corner C` at each corner, on the extracted netlist of the drawing before the changes under Matching.
- L5: `signoff sim CONFIG comparator_noise --corner tt --samples 30 -j 1`, where CONFIG is a scratch copy of `signoff/angle_range.toml` with one row on `comparator_noise.offset_mv` that has `samples = 30`. The copy is not kept in the project. The deck ran on the extracted comparator at tt, at tt with 1.62 V (which `signoff sim` adds for the low-supply row) and in 30 fixed-seed mismatch samples, 8.8 CPU minutes in all, beside four to six ngspice runs of other work on the 8 cores.

| figure | netlist | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| input-referred noise, estimate from .noise (uV rms) | schematic | 82.0 | 76.4 | 91.8 | L2 |
| | extracted | 79.0 | 74.0 | 88.1 | L1 |
| offset without mismatch (mV) | schematic | < 0.001 | < 0.001 | < 0.001 | L2 |
| | extracted | -0.005 | -0.002 | -0.007 | L1 |
| decision time, 0.1 mV, worse sign (us) | schematic | 0.486 | 0.641 | 0.419 | L2 |
| | extracted | 0.541 | 0.722 | 0.466 | L1 |
| energy a decision, clock input included (pJ) | schematic | 3.13 | 2.46 | 4.22 | L2 |
| | extracted | 3.42 | 2.67 | 4.63 | L1 |
| supply current with `clkc` low (pA) | schematic | 615 | 619 | 611 | L2 |
| | extracted | 657 | 654 | 672 | L1 |
| integration time T (ns) | schematic | 295 | 356 | 260 | L2 |
| | extracted | 321 | 383 | 286 | L1 |

The wiring adds to the integration capacitance, so T is 8 to 10% longer and the noise estimate 3 to 4% lower than on the schematic. The energy is 9 to 10% higher, since the wiring is recharged every decision.

### Offset under mismatch

The extracted netlist keeps each finger as its own instance, so in a mismatch sample every finger of the extracted comparator draws its own mismatch. Run L5 shows it on the extracted comparator alone at tt:

| figure | extracted, L5 |
|---|---|
| offset over 30 mismatch samples, mean and sigma | -0.085 mV, 1.12 mV |
| smallest and largest sample | -2.41 and +2.03 mV |
| mean minus and plus three sigma | -3.45 to +3.28 mV |
| noise estimate over the samples | 78.6 to 79.5 uV rms |
| offset of the same deck without mismatch | -0.005 mV |

The first three samples gave -0.75, +1.12 and -0.72 mV. The sigma, 1.12 mV, is above the 0.84 mV that the kit's threshold matching constant gives the input pair alone (Design) and below the pair budget of 1.2 mV (angle-range architecture, Budgets). It was not broken down by device. The `offset` bench therefore judges the comparator's mismatch together with that of the front end, and its 30 samples at tt gave -3.31 to +3.83 mV at mean minus and plus three sigma (README, run C2), a sigma of about 1.19 mV, of which the comparator's 1.12 mV is most.

## Open items

- The energy, 3.14 pJ a decision at tt, is three times the comparator's budget of about 1 pJ (32 nW against 10 nW). The power row holds with margin.
- The offset under mismatch was simulated at tt only, where signoff draws its samples.
