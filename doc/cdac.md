# Capacitor array

## Design

`layout/cdac.py` draws one side's capacitor array as the cell `cdac` in gdstk (`make layout` writes `build/gds/cdac.gds` and the placement map `build/gds/cdac_placement.txt`). The cell is 161.97 um wide and 253.13 um tall, 41000 um^2. The converter uses it twice. The top level, `spice/angle_range.spice`, stays a schematic: it places the two arrays mirrored about the comparator and carries the trunk from each array to its top-plate switch and the comparator as an estimated 60 fF.

![Capacitor array layout](cdac_layout.png)

The plot is drawn by `make layout-plot` from the GDS that run A1 checked. The trunks of the bit nets stand on the left, the top-plate spine on the right.

### Unit

Each unit is a `cap_mim_m3_1` of 3 x 3 um, 19.86 fF at tt. Its metal3 bottom plate surrounds the capm by 0.14 um and carries a tongue, 0.9 um wide, 3.06 um down into the band below the row. A met4 strap along the row reaches the top plate through two via3 contacts. Every unit is drawn alike, and only the slot where its via stack lands on a bus depends on its bit.

### Grid and placement

The 1024 units of a side (bits 9 to 0 and the dummy unit `bd`) stand in a grid of 32 x 32 inside a ring of 132 edge dummies. The x pitch of 4.48 um is the closest that keeps capm on different bottom nets 1.48 um apart (tool notes, a MIM array under signoff). The y pitch of 7.4 um holds the bus band under each row, and keeps each tongue 1.34 um from the capm of the row below (Magic's capm.11).

The placement is a common centroid. Rows r and 31 - r hold the same pattern, and each pattern is mirrored about the middle column, so every bit from 2 up has its centroid at the array's centre and a linear gradient of capacitance per area cancels in it. Rows with r % 4 of 1 or 2 hold 16 units of bit 9 and 16 of bit 8. The others hold 16 of bit 9, 8 of bit 7, 4 of bit 6, 2 of bit 5 and two units of a smaller bit, and the pattern of bits 7 to 5 and the smaller bit moves from one pair of rows to the next. Bits 1, 0 and the dummy unit fill the central 2 x 2 square, bit 1 on one diagonal, so bit 0 and the dummy lie half a pitch from the centre in each direction. The script prints the map and checks each bit's count and centroid:

```
xxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxx
x79967995799649977994699759976997x
x98899889988998899889988998899889x
x98899889988998899889988998899889x
x79946997599769977996799579964997x
x79963997599769977996799579936997x
x89988998899889988998899889988998x
x89988998899889988998899889988998x
x79967994599769977996799549976997x
x79967995499769977996799459976997x
x98899889988998899889988998899889x
x98899889988998899889988998899889x
x79967995799369977996399759976997x
x79967995799629977992699759976997x
x89988998899889988998899889988998x
x89988998899889988998899889988998x
x799679957996799d1997699759976997x
x79967995799679910997699759976997x
x89988998899889988998899889988998x
x89988998899889988998899889988998x
x79967995799629977992699759976997x
x79967995799369977996399759976997x
x98899889988998899889988998899889x
x98899889988998899889988998899889x
x79967995499769977996799459976997x
x79967994599769977996799549976997x
x89988998899889988998899889988998x
x89988998899889988998899889988998x
x79963997599769977996799579936997x
x79946997599769977996799579964997x
x98899889988998899889988998899889x
x98899889988998899889988998899889x
x79967995799649977994699759976997x
xxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxx
```

Row 31 is at the top, `d` is the dummy unit and `x` an edge dummy.

### Bottom plates

Each row's units reach their bits' buses in the band below the row. A band holds six slots, and a row uses at most six nets. The buses are metal1, 0.26 um wide at a pitch of 0.4 um, and they run from each bit's last unit in the row to the left, out of the array to the trunks. A metal2 strip on `vss` covers the band, with a hole at each unit's via stack (via2 and via1 stacked on a metal2 island). The unit's own tongue covers its hole. So above a bus there is metal2 on `vss` or a tongue of the unit that lands there, and no shape of the top plate.

A metal1 guard on `vss` runs above and below the buses of every band. Magic's extraction gives the fringe of a met4 edge to the nearest metal1 on that side, and without the guards the outer buses of each band took 35 to 110 aF a row from the straps (failure note "Strap fringe on the outer buses"). A metal1 bar between column 31 and the right dummy column joins the guards on the right.

Outside the array the buses pass under a `vss` rail in metal2 and land on eleven metal2 trunks, one for each bit and the dummy, which carry the ports at their lower ends. The rails on both sides join the strips and the guards.

### Top plate

A met4 strap, 1.2 um wide, runs along each row over the capm centres, across both dummy columns, to one vertical spine beyond the right dummy column. The spine runs up past the top dummy row, where the port `top` is labelled. No bus reaches the right side, and no top-plate metal crosses a band. A first drawing had a spine on each side next to columns 0 and 31 (failure note "Top-plate spine beside the first column").

### Edge dummies

The two side columns of dummies share one metal3 plate on `vss`. The strap passes over their capm, and each top plate reaches that plate through a met4 patch above the strap. The dummies of the top and bottom rows have their own tongue and a met4 leg down to it. Both plates of every dummy are on `vss`, the dummies' plates tie down to the strips, and `spice/cdac.py` lists the 132 dummies, so LVS matches.

## Ports

| port | layer | function |
|---|---|---|
| `top` | met4 | top plate, to the top-plate switch and the comparator |
| `b9` to `b0` | met2 | bit bottom plates, 512 to 1 units |
| `bd` | met2 | dummy unit's bottom plate |
| `vss` | met2 | edge dummies, strips, guards and rails |

## Checks

The layout has no DRC error in the kit's KLayout deck or in Magic's full rules, and netgen matches it to `spice/cdac.spice`, 1156 devices and 13 ports (A1). LVS compares each net's total MIM area, so `tests/test_cdac_layout.py` reads the netlist that `signoff extract` writes and checks that bit k holds 2^k separate 3 um units, the dummy bit one and `vss` the 132 edge dummies. The same test checks the placement's counts and centroids. Density and antenna rules were not run.

The planted fault `unit_on_wrong_bus` lands one unit of bit 5 on the bit 6 bus, and LVS fails (A1). In the converter's configuration the fault `dummy_on_lsb` draws the dummy unit on the LSB bus and lists it there in the schematic, so LVS still matches, and the `dnl_wide` row fails.

## Extracted figures

Magic extracts 6974 fF of wiring capacitance (A1). Between the top plate and the bottom plates it adds 0.739 fF a unit, 3.7 % of the unit, which scales each bit with its weight:

| bit | units | wiring to `top` (fF) | a unit (fF) | to `vss` and substrate (fF) |
|---|---|---|---|---|
| 9 | 512 | 378.35 | 0.7390 | 1567 |
| 8 | 256 | 189.31 | 0.7395 | 682 |
| 7 | 128 | 94.64 | 0.7393 | 370 |
| 6 | 64 | 47.30 | 0.7390 | 254 |
| 5 | 32 | 23.66 | 0.7394 | 186 |
| 4 | 16 | 11.83 | 0.7393 | 161 |
| 3 | 8 | 5.934 | 0.7417 | 82 |
| 2 | 4 | 2.974 | 0.7435 | 36 |
| 1 | 2 | 1.493 | 0.7464 | 17 |
| 0 | 1 | 0.751 | 0.7514 | 19 |
| dummy | 1 | 0.739 | 0.7391 | 27 |

In the first drawing the units of row 0 took 9 aF less than the rest, because no strap lies below their tongues, and those of row 31 3 aF less (D2). Bits 3 to 0 take 2 to 12 aF a unit more than bit 9. We did not trace where, since the whole systematic DNL is 0.013 LSB.

| figure | tt | ss_cold | ff_hot | budget | run |
|---|---|---|---|---|---|
| systematic DNL, drawn wiring, no mismatch (LSB) | 0.0132 | 0.0118 | 0.0155 | 0.1 | A2 |
| array's own top-plate parasitic (% of the array) | 1.357 | 1.153 | 1.609 | | A2 |
| array and trunk (% of the array) | 1.64 | 1.40 | 1.95 | 2 | A2, and the trunk's 60 fF |
| difference between the two sides' bit capacitances (%) | 0 | 0 | 0 | 0.05 | A2 |
| DNL with mismatch, mean plus three sigma, 30 samples (LSB) | 0.0813 | | | 0.6 | A1 |
| attenuation of the front end | 0.9812 | 0.9839 | 0.9777 | | M1 at tt, C5 |

At ff_hot the array and its trunk come within 0.05 % of the budget, because the wiring stays while the MIM units are 16 % smaller than at tt. The clean-clone run C5 (README) gave the same figures in the converter's configuration and the same `dnl_wide` in the array's. The two sides are the same extracted cell, so their bit capacitances differ only by mismatch. The parasitic moves with the corner because the wiring is the same at every corner and only the MIM model follows `cap`. The attenuation holds the top-plate switch, the comparator's input and the trunk as well.

## What the extraction holds

- Capacitance only, lumped for each pair of nets, the same at every corner. No wire resistance: the bit settling goes through the switches' 11 kOhm, far above the wiring's.
- Capacitance to the substrate on the node `untied_substrate`, tied to ground.
- Each unit as its own `w=3 l=3` device, which draws its own mismatch in a sample.
- No wiring capacitance of the capm shape itself. Magic's rules give the MIM's plate only its device model, so a metal edge near a capm adds nothing there.

The top level is not drawn, so the trunks, the switches' wiring and the distance between the two arrays are estimates.

## Runs

- A1: `make signoff-cdac`, which runs `signoff run signoff/cdac.toml`, in the working tree, SIGNOFF PASS: DRC, LVS, the extraction, the `dnl_wide` row on 30 samples at tt and the planted fault, in 7 s of wall time and 25 s of CPU.
- A2: `signoff sim signoff/cdac.toml model --corner tt,ss_cold,ff_hot --samples 0`, the model on the two extracted arrays without mismatch.
- M1: `signoff sim signoff/angle_range.toml model --corner tt --samples 0 --at vdd=1.8`, the converter model at tt with every block as in sign-off.
- M2: `signoff sim signoff/angle_range.toml converter --corner tt --at vdd=1.8`, the converter bench at tt on the extracted arrays: every code exact, 126.56 nW.
- D1 and D2: the first drawing and its variants, in the failure notes. D2 also holds the drawing without its buses.
- D3: Magic run in a scratch folder with the extraction commands of signoff's script, on a copy with the buses in local interconnect.

## Open items

- The bottom plates carry 3.4 pF to `vss` and the substrate and 1.5 pF between bits (A1). The buses under the strips add 1.8 and 1.1 pF of that (D2, the drawing without its buses). That charge comes from the references and the input every frame, and `refp_wide` now takes 26.8 nW at tt against 19.4 nW on the schematic arrays (converter at tt, run M2). Buses in local interconnect under the same strips, with guards of their own, took 0.7 pF off the capacitance to `vss` and 0.47 pF off that between bits, with the same wiring to `top` (D3, an extraction of a scratch copy, not checked for DRC). It is the first place to look in the power step.
- In run C5 (README) the converter's `vdd` power at ff_hot rose from 66.8 to 72.4 nW against run C3 on the schematic arrays, while it held within 0.1 nW at the other corners. In run C6, on the same arrays with the same deck options, it read 67.0 nW. The figure therefore moves by about 8 % from run to run of the same deck and does not come from the arrays. We have not traced what in the simulation moves it.
- The top level, with the trunks and the two arrays mirrored about the comparator, is not drawn.
