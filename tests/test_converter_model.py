import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import blocks, converter, range_rule  # noqa: E402

def with_msb(params, units):
    caps = params.cap_p.copy()
    caps[9] = caps[0] * units
    return dataclasses.replace(params, cap_p=caps, cap_n=caps.copy(), top_p=caps.sum(), top_n=caps.sum())


def held(params, codes, narrow):
    """Differential inputs at the centres of the given codes of one range."""
    vdiff = (np.asarray(codes) - 511.5) * params.lsb(narrow)
    return params.vcm + vdiff / 2, params.vcm - vdiff / 2


def expected_sndr(lsb, noise):
    """A -1 dBFS sine over quantisation and added input noise."""
    signal = 0.5 * (512 * lsb * 10 ** (-1 / 20)) ** 2
    return 10 * math.log10(signal / (lsb ** 2 / 12 + noise ** 2))


# TRANSFER
def test_ideal_codes_follow_the_transfer_function():
    params = converter.ideal()
    for narrow in (False, True):
        lsb = params.lsb(narrow)
        codes = np.array([0, 1, 2, 300, 511, 512, 1021, 1023])
        vdiff = (codes - 511.5) * lsb
        got = converter.convert(params, params.vcm + vdiff / 2, params.vcm - vdiff / 2, narrow)
        assert np.array_equal(got, codes)


def test_codes_clip_beyond_full_scale():
    params = converter.ideal()
    got = converter.convert(params, np.array([1.5, 0.3]), np.array([0.3, 1.5]))
    assert list(got) == [1023, 0]


def test_offset_moves_every_edge_by_its_value():
    params = converter.ideal()
    shift = 0.37 * params.lsb(False)
    moved = converter.code_edges(dataclasses.replace(params, offset=shift))
    assert np.allclose(moved - converter.code_edges(params), shift, atol=1e-12)


def test_decision_error_turns_a_near_decision():
    params = converter.ideal()
    lsb = params.lsb(False)
    near = (600 - 512 + 0.1) * lsb
    far = (600 - 512 + 0.5) * lsb
    kicked = dataclasses.replace(params, decision_error=0.2 * lsb)
    vdiff = np.array([near, far])
    assert list(converter.convert(params, 0.9 + vdiff / 2, 0.9 - vdiff / 2)) == [600, 600]
    assert list(converter.convert(kicked, 0.9 + vdiff / 2, 0.9 - vdiff / 2)) == [599, 600]


# SNDR
def test_ideal_quantiser_sndr():
    params = converter.ideal()
    assert abs(converter.sndr_db(converter.sine_codes(params)) - 60.96) < 0.1


def test_ktc_noise_moves_sndr_as_input_noise():
    params = converter.ideal()
    lsb = params.lsb(False)
    # a temperature that gives 1 LSB of differential sampled noise
    hot = dataclasses.replace(params, temperature=lsb ** 2 * params.top_p / (2 * converter.BOLTZMANN))
    got = converter.sndr_db(converter.sine_codes(hot))
    assert abs(got - expected_sndr(lsb, lsb)) < 0.3
    assert got < converter.sndr_db(converter.sine_codes(params)) - 10


def test_comparator_noise_lowers_sndr_no_more_than_input_noise():
    params = converter.ideal()
    lsb = params.lsb(True)
    small = converter.sndr_db(converter.sine_codes(dataclasses.replace(params, noise=0.25 * lsb), narrow=True))
    large = converter.sndr_db(converter.sine_codes(dataclasses.replace(params, noise=1.0 * lsb), narrow=True))
    assert abs(small - expected_sndr(lsb, 0.25 * lsb)) < 0.2
    assert expected_sndr(lsb, lsb) - 0.2 < large < expected_sndr(lsb, 0.5 * lsb)


def test_sndr_refuses_a_garbled_record():
    with pytest.raises(converter.ModelError):
        converter.sndr_db([512] * 4096)
    with pytest.raises(converter.ModelError):
        converter.sndr_db([512.0, float("nan")] * 2048)


# AUTOMATIC RANGE
def test_release_at_the_nth_quiet_wide_frame():
    params = converter.ideal()
    for release_sel, frames in enumerate(range_rule.RELEASE_FRAMES):
        # codes 448 and 575 are the ends of the quiet window
        codes = np.resize([448, 575, 512], frames + 2)
        got, narrow = converter.convert_auto(params, *held(params, codes, False), release_sel)
        assert np.array_equal(got[:frames], codes[:frames])
        assert list(narrow) == [False] * frames + [True] * 2


def test_a_loud_wide_code_restarts_the_count():
    params = converter.ideal()
    codes = [512] * 10 + [576] + [512] * 15 + [447] + [512] * 17
    _, narrow = converter.convert_auto(params, *held(params, codes, False), release_sel=1)
    assert list(np.flatnonzero(narrow)) == [43]


def test_attack_on_a_clipped_or_near_end_narrow_code():
    params = converter.ideal()
    start = (512, True, 0)
    lsb = params.lsb(True)
    # +0.2 V clips the narrow range and reads 716 in the wide one
    vdiff = np.array([0.5 * lsb, 0.2, 0.2, 0.5 * lsb])
    got, narrow = converter.convert_auto(params, params.vcm + vdiff / 2, params.vcm - vdiff / 2, 0, state=start)
    assert list(got) == [512, 1023, 716, 512] and list(narrow) == [True, True, False, False]
    # narrow codes 895 and 128 hold the range, 896 and 127 leave it
    for code, stays in ((895, True), (896, False), (128, True), (127, False)):
        vdiff = np.array([(code - 511.5) * lsb, 0.5 * lsb])
        _, narrow = converter.convert_auto(params, params.vcm + vdiff / 2, params.vcm - vdiff / 2, 3, state=start)
        assert list(narrow) == [True, stays]


def test_reset_starts_wide_and_a_clipped_wide_code_restarts_the_count():
    params = converter.ideal()
    got, narrow = converter.convert_auto(params, *held(params, [512, 1023, 512, 512, 512], False), 0)
    assert list(got[:3]) == [512, 1023, 512]
    assert list(narrow) == [False, False, False, False, True]


def test_codes_read_back_in_their_range():
    params = converter.ideal()
    for narrow in (False, True):
        lsb = params.lsb(narrow)
        values = converter.code_value(params, [0, 511, 512, 1023], narrow)
        assert np.allclose(values / lsb, [-511.5, -0.5, 0.5, 511.5])
    # wide for two quiet frames, then narrow, then wide after the attack
    vdiff = np.array([0.01, -0.02, 0.03, -0.04, 0.1, -0.05, 0.02])
    codes, narrow = converter.convert_auto(params, params.vcm + vdiff / 2, params.vcm - vdiff / 2, 0)
    assert list(narrow) == [False, False, True, True, True, False, False]
    lsb = np.where(narrow, params.lsb(True), params.lsb(False))
    assert np.all(np.abs(converter.code_value(params, codes, narrow) - vdiff) <= lsb / 2)


def test_automatic_noise_draws_match_either_range():
    params = dataclasses.replace(converter.ideal(), noise=0.5 * converter.ideal().lsb(True))
    vdiff = 0.05 * np.sin(np.arange(64))
    vinp, vinn = params.vcm + vdiff / 2, params.vcm - vdiff / 2
    codes, narrow = converter.convert_auto(params, vinp, vinn, 0, np.random.default_rng(5))
    wide_codes = converter.convert(params, vinp, vinn, False, np.random.default_rng(5))
    narrow_codes = converter.convert(params, vinp, vinn, True, np.random.default_rng(5))
    assert narrow.any() and not narrow.all()
    assert np.array_equal(codes, np.where(narrow, narrow_codes, wide_codes))


def test_automatic_record_keeps_the_range_that_the_level_gives():
    params = dataclasses.replace(converter.ideal(), noise=30e-6)
    loud, loud_ranges = converter.level_records(params, -1.0, 3)
    assert not loud_ranges.any() and np.array_equal(loud["auto"], loud["wide"])
    assert converter.sndr_db(loud["auto"]) == pytest.approx(converter.sndr_db(converter.sine_codes(params)), abs=1e-9)
    quiet, quiet_ranges = converter.level_records(params, -30.0, 3)
    assert quiet_ranges.all() and np.array_equal(quiet["auto"], quiet["narrow"])
    # between the thresholds the range follows the path: wide from reset, narrow from narrow
    _, from_reset = converter.level_records(params, -16.0, 3)
    _, from_narrow = converter.level_records(params, -16.0, 3, state=(512, True, 0))
    assert not from_reset.any() and from_narrow.all()


def test_floor_and_zero_sndr_levels_of_a_plain_curve():
    levels = np.arange(0.0, -90.0, -2.0)
    sndr = levels + 68.5
    assert converter.floor_dbfs(levels, sndr) == pytest.approx(-68.5)
    assert converter.zero_sndr_dbfs(levels, sndr) == pytest.approx(-68.5)
    with pytest.raises(converter.ModelError):
        converter.floor_dbfs(levels[:5], sndr[:5])
    with pytest.raises(converter.ModelError):
        converter.zero_sndr_dbfs(levels[:5], sndr[:5])


# DNL
def test_dnl_of_an_ideal_array_is_zero():
    assert np.max(np.abs(converter.dnl(converter.ideal()))) < 1e-9


def test_dnl_of_a_planted_msb_unit_in_both_signs():
    params = converter.ideal()
    wide = converter.dnl(with_msb(params, 513))
    narrow = converter.dnl(with_msb(params, 511))
    # code 511 is the first code below the MSB step, index 510
    assert wide[510] == pytest.approx(2 * 1022 / 1023 - 1, abs=1e-6)
    assert narrow[510] == pytest.approx(-1, abs=1e-6)
    assert int(np.argmax(np.abs(wide))) == 510 and int(np.argmax(np.abs(narrow))) == 510


# PARAMETERS
def test_parameters_refuse_missing_or_garbled_values():
    params = converter.ideal()
    with pytest.raises(converter.ModelError):
        dataclasses.replace(params, cap_p=params.cap_p[:-1])
    with pytest.raises(converter.ModelError):
        dataclasses.replace(params, noise=float("nan"))
    with pytest.raises(converter.ModelError):
        dataclasses.replace(params, top_p=params.cap_p.sum() / 2)
    with pytest.raises(converter.ModelError):
        dataclasses.replace(params, refs={"wide": (0.65, 1.15), "narrow": params.refs["narrow"]})


def test_figures_read_a_block_log():
    found = blocks.figures("Circuit: x\nnoise_uv = 81.9\noffset_mv = -0.005\ncase 0: 1.3 uV\n")
    assert found == {"noise_uv": 81.9, "offset_mv": -0.005}
    assert blocks.pick(found, "noise_uv", "deck") == 81.9
    with pytest.raises(converter.ModelError):
        blocks.pick(found, "droop_signed_uv", "deck")


def test_figures_fail_on_an_error_or_a_garbled_number():
    with pytest.raises(converter.ModelError):
        blocks.figures("noise_uv = 81.9\nError: no such vector v(xcmp.dip)\n")
    with pytest.raises(converter.ModelError):
        blocks.figures("noise_uv = nan\n")
    with pytest.raises(converter.ModelError):
        blocks.figures("Timestep too small; time = 1e-6\n")


def test_decision_error_takes_the_largest_case_in_either_order():
    names = blocks.KICKBACK_CASES
    first = dict(zip(names, [-44.3, 12.0, 43.9, -3.0]))
    second = dict(zip(names, [3.0, -43.9, 12.0, 44.3]))
    assert blocks.decision_error(first) == pytest.approx(44.3e-6)
    assert blocks.decision_error(second) == pytest.approx(44.3e-6)
    with pytest.raises(converter.ModelError):
        blocks.decision_error({names[0]: 1.0})


def test_an_earlier_run_is_read_back_or_fails(tmp_path):
    (tmp_path / "header.spice").write_text("* tt\n.temp 27\n.param vdd=1.8\n.param vcm=0.9\n")
    values = blocks.header_values(tmp_path)
    assert values == {"temp": 27.0, "vdd": 1.8, "vcm": 0.9}
    with pytest.raises(converter.ModelError):
        blocks.parameter("vrefp_wide", values)
    with pytest.raises(converter.ModelError):
        blocks.read(blocks.CAPS, tmp_path)
    with pytest.raises(converter.ModelError):
        blocks.header_values(tmp_path / "missing")
