import importlib.util
import types
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("agreement_bench", ROOT / "benches/agreement.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

FOUND = [{"code": 858, "narrow": 0, "pin_narrow": 0, "vinp": 1.0691, "vinn": 0.7309},
         {"code": 900, "narrow": 1, "pin_narrow": 1, "vinp": 1.0474, "vinn": 0.9526},
         {"code": 141, "narrow": 0, "pin_narrow": 0, "vinp": 0.6192, "vinn": 0.9808}]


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
