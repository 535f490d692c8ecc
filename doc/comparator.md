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
| supply current with `clkc` low (nA) | 0.62 | 0.62 | 0.61 | R1 |
| smallest input decided rightly in both signs, 4 and 8 kOhm returns (uV) | 21.8 | 8.6 | 40.1 | R2 |

The kickback figure is the same, to the bisection's 0.37 uV, with the default trtol and with every tolerance ten times tighter (R3).

The energy at 10 decisions a frame and 1.024 kS/s is 32 nW at tt, against the comparator's 10 nW budget. The integration capacitance and the slow ramp follow from the noise target and the kickback, so we accept it while the power row holds with margin.

The offset with mismatch is judged on the whole converter by the `offset` bench (30 samples). The earlier runs over the common-mode window and with mismatch on the comparator alone were made on the circuit before the kickback fix and are not repeated here.

## Open items

- The extracted netlist must keep the labels `dip`, `din`, `clkd`, `lp` and `ln`, which the bench reaches by name.
