import dataclasses
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def sample_figures(monkeypatch, capsys, tmp_path, params):
    monkeypatch.setattr(bench.blocks, "sample_parameters", lambda folder: params)
    bench.sample(tmp_path)
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def planted_msb(params, units):
    caps = params.cap_p.copy()
    caps[9] = caps[0] * units
    return dataclasses.replace(params, cap_p=caps, top_p=caps.sum())


# MISMATCH SAMPLE
def test_a_sample_prints_dnl_and_sndr_of_both_ranges(monkeypatch, capsys, tmp_path):
    found = sample_figures(monkeypatch, capsys, tmp_path, bench.converter.ideal())
    assert set(found) == {"dnl_wide_lsb", "dnl_code_wide", "sndr_wide_mismatch_db", "sndr_narrow_mismatch_db"}
    # ideal arrays of 20 fF units: 60.96 dB less kT/C, 0.08 narrow LSB at 300 K
    assert found["sndr_wide_mismatch_db"] == pytest.approx(60.96, abs=0.1)
    assert 60.3 < found["sndr_narrow_mismatch_db"] < found["sndr_wide_mismatch_db"] - 0.2


def test_a_sample_with_a_wrong_msb_loses_sndr(monkeypatch, capsys, tmp_path):
    clean = sample_figures(monkeypatch, capsys, tmp_path, bench.converter.ideal())
    wrong = sample_figures(monkeypatch, capsys, tmp_path, planted_msb(bench.converter.ideal(), 516))
    assert wrong["dnl_wide_lsb"] > 1.9
    for name in ("sndr_wide_mismatch_db", "sndr_narrow_mismatch_db"):
        assert wrong[name] < clean[name] - 3


# ARRAYS ALONE
def test_the_array_configuration_prints_dnl_alone(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(bench.blocks, "sample_parameters", lambda folder: bench.converter.ideal())
    bench.sample(tmp_path, alone=True)
    printed = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert printed == ["dnl_wide_lsb", "dnl_code_wide"]


def test_array_figures_of_a_wrong_msb_on_one_side(capsys):
    params = planted_msb(bench.converter.ideal(), 516)
    bench.array_figures(dataclasses.replace(params, top_p=params.cap_p.sum() * 1.02))
    found = {name: float(value) for name, value in
             (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert found["dnl_wide_systematic_lsb"] > 1.9
    assert found["array_parasitic_p_pct"] == pytest.approx(2.0)
    assert found["array_parasitic_n_pct"] == pytest.approx(0.0)
    assert found["side_difference_pct"] == pytest.approx(100 * 4 / 512)
