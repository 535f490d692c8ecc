# Converter model

The model in `model/converter.py` converts by the architecture's transfer function, with each term taken from a block simulation at the corner of the run. It gives the figures that a transistor run cannot reach in CI: the SNDR of a 4096-sample tone in each range and the wide-range DNL over capacitor mismatch. The `model` bench (`benches/model.py`) runs the block decks through the run's header and netlist, builds the parameters and prints the figures. It shares no result with another bench and keeps no cache.

## Equations

Each side's charge is held when its top-plate switch opens, with the top plate at `vcm` plus its kT/C noise and each bottom plate at the input. For trial code D the p bits go to `refp` when set and to `refn` when clear, the n bits do the opposite, the p dummy sits on `refn` and the n dummy on `refp`:

    top_p = vcm + n_p + sum_k C_pk (V_pk - vinp) / Ctop_p
    top_n = vcm + n_n + sum_k C_nk (V_nk - vinn) / Ctop_n

with `n_p` and `n_n` drawn from N(0, kT/Ctop) once a conversion. `Ctop` is the whole top-plate capacitance, so the attenuation `a = sum_k C_k / Ctop` scales input and DAC alike. The comparator's `inp` faces `top_n`, so decision j (MSB first) keeps its bit when

    x = top_n - top_p - droop * (2 + j) / 11 - offset + noise_j
    x - e * sign(x) > 0

The droop grows linearly over the 11-cycle hold, and the decision at the falling edge of cycle 21 + j comes 2 + j cycles after the top plates open. `noise_j` is drawn anew for each decision. `e` is the decision error that the kickback leaves (failure note on comparator kickback), applied against the sign of every decision as a worst case.

The binary search is monotonic in its input whatever the DAC, because two inputs part at their first differing decision in the order of their values. Each code edge is therefore found by bisection of the noiseless transfer, and DNL and INL are taken against the end-point line of edges 1 and 1023. SNDR counts every FFT bin other than DC and the tone as noise (coherent tone, no window).

## Parameters

| parameter | deck | what the deck measures |
|---|---|---|
| bit capacitances `C_pk`, `C_nk` | `cdac_caps.sp` | both arrays alone, top plate driven at 1 kHz, each bottom plate held, so each bottom source carries its own bit's current |
| `Ctop_p`, `Ctop_n` | `attenuation.sp` | front end held, bits of both sides moved from `refn` to `refp` with the inputs at `vcm`, top-plate swing per bottom-plate volt, which is `(sum C_k - C_dummy) / Ctop` |
| comparator noise and offset | `comparator_noise.sp` | .noise estimate at the integration operating point and bisected trip point, extracted comparator, `clkc` through a kit `buf_2` |
| decision error `e` | `kickback.sp` | largest trip-point shift with the inputs returned through 4 and 8 kOhm against 6 and 6 kOhm, either orientation, extracted comparator |
| droop | `droop_frame.sp` | one frame of the front end at -0.49 V and `vcm` - 0.1 V (the worst case of the four-frame droop deck at ff_hot), signed change of `top_p - top_n` over the hold |
| temperature, references, `vcm` | run's corner | |

Both arrays sit in one capacitor deck, so in a mismatch sample they draw in sequence from the sample's seed as they do in the converter. A mismatch run simulates only that deck. Its top plates then carry the arrays' own wiring, since the rest of the parasitic scales both sides alike and moves no code edge.

The model leaves out reference and input settling (0.1 LSB in 7 us at ss_cold against the 15 us half cycle), the input network's own noise, which the 1 kOhm source and the top-plate switch band-limit, charge injection of the top-plate switches (an offset common to every code), and any dependence of the comparator on its input common mode.

## Results

From `signoff sim signoff/angle_range.toml model` at each corner (run M1 at tt, M2 at ss_cold and M3 at ff_hot, with the comparator extracted and every other block from its schematic). DNL is from the 30 fixed-seed mismatch samples of run M1 at tt.

| figure | specification | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| SNDR, wide, -1 dBFS at 249.25 Hz | >= 56 dB | 60.51 dB | 60.62 dB | 60.28 dB |
| SNDR, narrow | >= 50 dB (stretch 54) | 56.93 dB | 57.43 dB | 55.71 dB |
| wide DNL, mean plus three sigma | <= 0.6 LSB | 0.091 LSB | | |
| unit capacitance | | 19.85 fF | 23.48 fF | 16.61 fF |
| attenuation, p and n | | 0.9843, 0.9843 | 0.9867, 0.9867 | 0.9814, 0.9813 |
| comparator noise | | 79.0 uV | 74.0 uV | 88.1 uV |
| comparator offset | | -4.7 uV | -1.6 uV | -7.3 uV |
| decision error | | 24.5 uV | 9.9 uV | 44.3 uV |
| droop of the frame | | -1.6 uV | -0.8 uV | -2.4 uV |

The narrow range loses 3.2 to 5.2 dB to the ideal 60.96 dB, almost all of it comparator noise (0.32 narrow LSB at tt). A comparator's noise costs less than the same input noise would, because it is drawn anew at each decision. The tests hold it between the two. The DNL samples range from 0.016 to 0.092 LSB, near the 0.09 LSB of the design review's Monte Carlo of the kit's MIM matching.

The clean-clone sign-off run C2 (README) gave the same figures at every corner and the same DNL. There each corner run took 3.5 to 3.7 minutes of wall time beside other runs, most of it the kickback deck and the droop frame, and a mismatch sample ran the capacitor deck alone in about a second.

## Tests

`tests/test_converter_model.py` holds the model to known answers: the codes of code centres and beyond full scale, an offset that moves every edge by its value, a decision error that turns a decision 0.1 LSB from its threshold, the ideal quantiser's SNDR within 0.1 dB of 60.96 dB, kT/C noise of 1 LSB against the SNDR of the same input noise within 0.3 dB, comparator noise between that and half of it, the DNL of a planted MSB unit in both signs (+0.998 and -1 LSB at code 511), and missing or garbled parameters and logs, which must fail.

The planted circuit fault `dummy_on_lsb` wires the dummy unit to the LSB's bottom plate in the array's generator, so the LSB holds two units. In run M4 (that patch on a copy, tt) every mismatch sample gave a DNL of 1.00 LSB and the dnl_wide row failed. The wide SNDR fell to 55.1 dB there too. The sign-off run C2 planted it again and the dnl_wide row failed, so the fault was caught.
