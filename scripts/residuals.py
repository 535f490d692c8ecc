#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import measure  # noqa: E402

TOP_P = "v(xdut.xfront.top_p)"
TOP_N = "v(xdut.xfront.top_n)"
CLKC = "v(xdut.clkc)"
AHEAD = 50e-9


def residuals(path, vdd):
    """Differential top-plate voltage 50 ns before each rising edge of clkc."""
    data = measure.read_wrdata(path)
    time = measure.column(data, "time")
    edges = measure.crossings(time, measure.column(data, CLKC), vdd / 2, rising=True)
    if len(edges) == 0:
        raise measure.MeasureError(f"{path}: clkc never rose")
    at = edges - AHEAD
    diff = measure.column(data, TOP_P) - measure.column(data, TOP_N)
    return edges, np.interp(at, time, diff), len(time)


def main(argv=None):
    parser = argparse.ArgumentParser(description="compares the top-plate residuals of two runs")
    parser.add_argument("first", help="wrdata file of the reference run")
    parser.add_argument("second", help="wrdata file of the run under test")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--limit-uv", type=float, default=10.0)
    args = parser.parse_args(argv)
    try:
        edges_a, res_a, points_a = residuals(args.first, args.vdd)
        edges_b, res_b, points_b = residuals(args.second, args.vdd)
    except measure.MeasureError as error:
        print(f"residuals: {error}", file=sys.stderr)
        return 2
    if len(edges_a) != len(edges_b):
        print(f"residuals: clkc rose {len(edges_a)} and {len(edges_b)} times", file=sys.stderr)
        return 1
    print(f"points {points_a} {points_b}")
    print("decision  edge_us  first_mv  second_mv  diff_uv")
    for k, (t, a, b) in enumerate(zip(edges_a, res_a, res_b)):
        print(f"{k:8d}  {t * 1e6:7.2f}  {a * 1e3:+9.4f}  {b * 1e3:+9.4f}  {(b - a) * 1e6:+8.2f}")
    worst = float(np.max(np.abs(res_b - res_a)))
    print(f"largest_diff_uv = {worst * 1e6:.2f}")
    return 0 if worst * 1e6 <= args.limit_uv else 1


if __name__ == "__main__":
    sys.exit(main())
