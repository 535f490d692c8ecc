import dataclasses
import importlib.util
import types
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("agreement_bench", ROOT / "benches/agreement.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

FOUND = [{"code": 858, "narrow": 0, "rule_narrow": 0, "vinp": 1.0691, "vinn": 0.7309},
         {"code": 900, "narrow": 1, "rule_narrow": 1, "vinp": 1.0474, "vinn": 0.9526},
         {"code": 141, "narrow": 0, "rule_narrow": 0, "vinp": 0.6192, "vinn": 0.9808}]


def ideal_model(calls):
    """A stand-in model: the ideal quantiser of the range asked for, recording each call."""
    def convert(params, vinp, vinn, narrow):
        calls.append((params, list(vinp), list(vinn), narrow))
        lsb = 2 * (0.125 if narrow else 0.5) / 1024
        return np.clip(np.floor((vinp - vinn) / lsb) + 512, 0, 1023).astype(int)
    blocks = types.SimpleNamespace(corner_parameters=lambda folder: {"folder": folder})
    return blocks, types.SimpleNamespace(convert=convert)


def test_model_codes_follow_their_frames(monkeypatch, tmp_path):
    calls = []
    blocks, converter = ideal_model(calls)
    monkeypatch.setattr(bench, "blocks", blocks)
    monkeypatch.setattr(bench, "converter", converter)
    codes = bench.model_codes(tmp_path, FOUND)
    assert [int(c) for c in codes] == [858, 900, 141]
    assert [narrow for _, _, _, narrow in calls] == [False, True]
    assert calls[0][0] == {"folder": tmp_path}
    assert calls[0][1] == [1.0691, 0.6192] and calls[0][2] == [0.7309, 0.9808]
    assert bench.measure.agreement_errors(FOUND, codes) == (0, 0)


def test_model_with_wrong_count_fails(monkeypatch, tmp_path):
    blocks, _ = ideal_model([])
    short = types.SimpleNamespace(convert=lambda params, vinp, vinn, narrow: np.array([512]))
    monkeypatch.setattr(bench, "blocks", blocks)
    monkeypatch.setattr(bench, "converter", short)
    with pytest.raises(bench.measure.MeasureError, match="codes for"):
        bench.model_codes(tmp_path, FOUND)


def test_bench_without_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main() == 1


# SHIFTED MODEL
# The deck's four levels, each 0.3 LSB from a code edge, with its common modes
LEVELS = [(858.3, 0, 0.9), (141.7, 0, 0.8), (900.7, 1, 1.0), (173.3, 1, 0.9)]
MODEL = bench.converter.convert


def deck_frames():
    found = []
    for level, narrow, cm in LEVELS:
        lsb = 2 * (0.125 if narrow else 0.5) / 1024
        vdiff = (level - 512) * lsb
        found.append({"code": int(level), "narrow": narrow, "rule_narrow": narrow,
                      "vinp": cm + vdiff / 2, "vinn": cm - vdiff / 2})
    return found


def printed_errors(monkeypatch, capsys, tmp_path, shift):
    """The bench's figures with a stand-in for the model in the comparison: the
    ideal converter with every edge moved by shift LSB of the range."""
    def shifted(params, vinp, vinn, narrow):
        return MODEL(dataclasses.replace(params, offset=shift * params.lsb(narrow)), vinp, vinn, narrow)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench, "simulate", lambda folder: folder / "agreement.log")
    monkeypatch.setattr(bench.measure, "read_wrdata", lambda path: None)
    monkeypatch.setattr(bench.measure, "checked_frames", lambda data, log, frames: deck_frames())
    monkeypatch.setattr(bench.blocks, "corner_parameters", lambda folder: bench.converter.ideal())
    monkeypatch.setattr(bench.converter, "convert", shifted)
    assert bench.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    return int(figures["error_wide_lsb"]), int(figures["error_narrow_lsb"])


@pytest.mark.parametrize("shift", [0.5, -0.5])
def test_half_an_lsb_of_shift_lifts_each_figure_from_0_to_1(monkeypatch, capsys, tmp_path, shift):
    assert printed_errors(monkeypatch, capsys, tmp_path, 0.0) == (0, 0)
    assert printed_errors(monkeypatch, capsys, tmp_path, shift) == (1, 1)


@pytest.mark.parametrize("shift, errors", [(0.25, (0, 0)), (-0.25, (0, 0)), (0.35, (1, 1)), (-0.35, (1, 1))])
def test_a_shift_beyond_three_tenths_of_an_lsb_changes_a_code(monkeypatch, capsys, tmp_path, shift, errors):
    assert printed_errors(monkeypatch, capsys, tmp_path, shift) == errors
