import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import residuals  # noqa: E402

CYCLE = 1 / 32768
VDD = 1.8


def write_run(path, offsets):
    """Top plates that step to offsets[k] volts 1 us after the kth rising edge of clkc."""
    time = np.linspace(0, (len(offsets) + 1) * CYCLE, 4000 * (len(offsets) + 1))
    clkc = np.where((time % CYCLE) > CYCLE / 2, VDD, 0.0)
    diff = np.zeros_like(time)
    for k, value in enumerate(offsets):
        diff[time >= k * CYCLE + CYCLE / 2 + 1e-6] = value
    diff[time < CYCLE / 2 + 1e-6] = 0.0
    lines = ["time v(xdut.xfront.top_p) v(xdut.xfront.top_n) v(xdut.clkc)"]
    lines += [f"{t:.12e} {0.9 + d / 2:.12e} {0.9 - d / 2:.12e} {c:.6e}" for t, d, c in zip(time, diff, clkc)]
    path.write_text("\n".join(lines) + "\n")


def test_equal_runs_pass(tmp_path, capsys):
    levels = [0.1, -0.05, 0.02]
    write_run(tmp_path / "a.dat", levels)
    write_run(tmp_path / "b.dat", levels)
    assert residuals.main([str(tmp_path / "a.dat"), str(tmp_path / "b.dat")]) == 0
    assert "largest_diff_uv = 0.00" in capsys.readouterr().out


def test_difference_over_limit_fails(tmp_path, capsys):
    write_run(tmp_path / "a.dat", [0.1, -0.05, 0.02])
    write_run(tmp_path / "b.dat", [0.1, -0.05 + 20e-6, 0.02])
    assert residuals.main([str(tmp_path / "a.dat"), str(tmp_path / "b.dat")]) == 1
    assert "largest_diff_uv = 20.00" in capsys.readouterr().out


def test_missing_file_fails(tmp_path):
    write_run(tmp_path / "a.dat", [0.1])
    assert residuals.main([str(tmp_path / "a.dat"), str(tmp_path / "none.dat")]) == 2
