import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import blocks, converter  # noqa: E402

# STAND-IN BLOCK FIGURES
# Figures as the block decks print them (F, fraction, uV, mV), with answers
# known by hand. p and n differ everywhere, so a side read for the other fails.
UNIT_P = 20e-12 / 1023
UNIT_N = 16e-12 / 1023
BITS_P = [UNIT_P * 2 ** k for k in range(10)]      # 20 pF over bits 0 to 9
BITS_N = [UNIT_N * 2 ** k for k in range(10)]      # 16 pF
DUMMY_P = 0.9 * UNIT_P
DUMMY_N = 1.1 * UNIT_N
OWN_TOP_P = 20.5e-12
OWN_TOP_N = 16.5e-12

VALUES = {"temp": 27.0, "vdd": 1.8, "vcm": 0.9, "vrefp_wide": 1.15, "vrefn_wide": 0.65,
          "vrefp_narrow": 0.9625, "vrefn_narrow": 0.8375}


def cap_figures(bits_p=BITS_P, bits_n=BITS_N, dummy_p=DUMMY_P, dummy_n=DUMMY_N):
    found = {"c_ptop": OWN_TOP_P, "c_ntop": OWN_TOP_N}
    for side, bits, dummy in (("p", bits_p, dummy_p), ("n", bits_n, dummy_n)):
        for k, cap in enumerate(bits):
            found[f"c_{side}{k}"] = cap
        found[f"c_{side}d"] = dummy
    return found


def block_figures(**changes):
    figures = {
        blocks.CAPS: cap_figures(),
        # bits over the whole top plate: 20 pF of 25 pF, 16 pF of 40 pF
        blocks.ATTENUATION: {"swing_p": 0.8, "swing_n": 0.4},
        blocks.COMPARATOR: {"noise_uv": 88.0, "offset_mv": -0.0072, "decision_us": 0.47,
                            "energy_pj": 4.63, "idle_pa": 672.0, "integration_ns": 286.0},
        blocks.KICKBACK: {"trip_equal_pos_uv": 1.2, "trip_equal_neg_uv": -1.1,
                          "error_4k_8k_pos_uv": -44.3, "error_4k_8k_neg_uv": 12.0,
                          "error_8k_4k_pos_uv": 43.9, "error_8k_4k_neg_uv": -3.0, "smallest_uv": 45.0},
        blocks.DROOP: {"droop_signed_uv": -2.4, "droop_uv": 2.4},
    }
    for deck, update in changes.items():
        figures[getattr(blocks, deck)] = {**figures[getattr(blocks, deck)], **update}
    return figures


def stand_in(figures, calls):
    def run(deck, folder):
        calls.append((deck, folder))
        return dict(figures[deck])
    return run


# CORNER
def test_corner_parameters_in_si_units(tmp_path):
    calls = []
    params = blocks.corner_parameters(tmp_path, run=stand_in(block_figures(), calls), values=VALUES)
    assert sorted(deck.name for deck, _ in calls) == sorted(
        deck.name for deck in (blocks.CAPS, blocks.ATTENUATION, blocks.COMPARATOR, blocks.KICKBACK, blocks.DROOP))
    assert all(folder == tmp_path for _, folder in calls)

    assert np.array_equal(params.cap_p, BITS_P + [DUMMY_P])
    assert np.array_equal(params.cap_n, BITS_N + [DUMMY_N])
    # whole top plate, array and parasitic: the bits' 20 pF at a swing of 0.8
    assert params.top_p == pytest.approx(25e-12, rel=1e-12)
    assert params.top_n == pytest.approx(40e-12, rel=1e-12)
    assert params.vcm == 0.9
    assert params.refs == {"wide": (1.15, 0.65), "narrow": (0.9625, 0.8375)}
    assert params.temperature == pytest.approx(300.15, abs=1e-9)
    assert params.noise == pytest.approx(88.0e-6, rel=1e-12)
    assert params.offset == pytest.approx(-7.2e-6, rel=1e-12)
    assert params.decision_error == pytest.approx(44.3e-6, rel=1e-12)
    assert params.droop == pytest.approx(-2.4e-6, rel=1e-12)


def test_corner_parameters_fail_on_a_missing_figure(tmp_path):
    for deck, name in ((blocks.ATTENUATION, "swing_n"), (blocks.COMPARATOR, "noise_uv"),
                       (blocks.COMPARATOR, "offset_mv"), (blocks.DROOP, "droop_signed_uv"),
                       (blocks.CAPS, "c_n9")):
        figures = block_figures()
        del figures[deck][name]
        with pytest.raises(converter.ModelError, match=name):
            blocks.corner_parameters(tmp_path, run=stand_in(figures, []), values=VALUES)


# SAMPLE
def test_sample_parameters_in_si_units(tmp_path):
    calls = []
    params = blocks.sample_parameters(tmp_path, run=stand_in(block_figures(), calls), values=VALUES)
    assert [deck for deck, _ in calls] == [blocks.CAPS]
    assert np.array_equal(params.cap_p, BITS_P + [DUMMY_P])
    assert np.array_equal(params.cap_n, BITS_N + [DUMMY_N])
    # the arrays' own top plates, as the capacitor deck reads them
    assert params.top_p == OWN_TOP_P
    assert params.top_n == OWN_TOP_N
    assert params.vcm == 0.9
    assert params.refs == {"wide": (1.15, 0.65), "narrow": (0.9625, 0.8375)}
    assert params.temperature == pytest.approx(300.15, abs=1e-9)
    assert (params.noise, params.offset, params.decision_error, params.droop) == (0.0, 0.0, 0.0, 0.0)


# DROOP
def test_planted_droop_moves_each_edge_by_its_share_of_the_hold(tmp_path):
    """Both sides alike, so each edge moves by the drift at its decision over the attenuation."""
    lsb = 2 * 0.5 / 1024
    planted = 0.4 * lsb
    quiet = {"ATTENUATION": {"swing_p": 0.8, "swing_n": 0.8},
             "CAPS": cap_figures(BITS_P, BITS_P, DUMMY_P, DUMMY_P),
             "COMPARATOR": {"noise_uv": 0.0, "offset_mv": 0.0},
             "KICKBACK": {name: 0.0 for name in blocks.KICKBACK_CASES}}
    still = blocks.corner_parameters(
        tmp_path, run=stand_in(block_figures(**quiet, DROOP={"droop_signed_uv": 0.0}), []), values=VALUES)
    drifting = blocks.corner_parameters(
        tmp_path, run=stand_in(block_figures(**quiet, DROOP={"droop_signed_uv": planted * 1e6}), []), values=VALUES)
    assert still.droop == 0.0

    # attenuation of the whole array, dummy included, over the 25 pF top plate
    attenuation = (20e-12 + DUMMY_P) / 25e-12
    moved = converter.code_edges(drifting) - converter.code_edges(still)
    # Edge 511 to 512 is the MSB decision, 2 of the 11 hold cycles after the top
    # plates open. Edge 512 to 513 is the LSB decision, at the end of the hold.
    assert moved[511] == pytest.approx(planted * 2 / 11 / attenuation, rel=1e-6)
    assert moved[512] == pytest.approx(planted / attenuation, rel=1e-6)
    # top_p rising against top_n reads as a lower input, so the edges move up
    assert moved[511] > 0


# KT/C
def test_ktc_is_drawn_over_the_whole_top_plate(tmp_path):
    """A top plate of twice its array, so kT/C over the array alone reads 1.41 times too high."""
    unit = 0.05e-15
    bits = [unit * 2 ** k for k in range(10)]
    figures = block_figures(CAPS=cap_figures(bits, bits, unit, unit),
                            ATTENUATION={"swing_p": 0.5, "swing_n": 0.5},
                            COMPARATOR={"noise_uv": 0.0, "offset_mv": 0.0},
                            KICKBACK={name: 0.0 for name in blocks.KICKBACK_CASES},
                            DROOP={"droop_signed_uv": 0.0})
    params = blocks.corner_parameters(tmp_path, run=stand_in(figures, []), values=VALUES)
    top = 1023 * unit / 0.5
    attenuation = 1024 * unit / top
    lsb = params.lsb(True)
    # differential input-referred kT/C of the two top plates, in narrow LSB
    sigma = math.sqrt(2 * converter.BOLTZMANN * 300.15 / top) / attenuation / lsb
    assert 1.5 < sigma < 4

    rng = np.random.default_rng(3)
    vdiff = np.full(20000, 300.5 * lsb)
    codes = converter.convert(params, 0.9 + vdiff / 2, 0.9 - vdiff / 2, narrow=True, rng=rng)
    assert abs(codes.mean() - 812) < 0.1
    # quantiser noise added to the sampled noise
    assert np.std(codes) == pytest.approx(math.sqrt(sigma ** 2 + 1 / 12), rel=0.03)
