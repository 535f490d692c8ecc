import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import blocks, converter  # noqa: E402

def with_msb(params, units):
    caps = params.cap_p.copy()
    caps[9] = caps[0] * units
    return dataclasses.replace(params, cap_p=caps, cap_n=caps.copy(), top_p=caps.sum(), top_n=caps.sum())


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
