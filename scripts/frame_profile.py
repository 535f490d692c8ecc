#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import measure  # noqa: E402

# Cycle 0 of the first frame starts at 4.5 cycles, its decisions fill cycles 21 to 30
FIRST = 4.5
DECISIONS = range(21, 31)


def main(argv=None):
    parser = argparse.ArgumentParser(description="accepted time points of a one-frame run by phase")
    parser.add_argument("data", help="wrdata file of the conversion or offset deck")
    args = parser.parse_args(argv)
    try:
        time = measure.column(measure.read_wrdata(args.data), "time")
    except measure.MeasureError as error:
        print(f"frame_profile: {error}", file=sys.stderr)
        return 2
    cycle = np.floor(time / measure.CYCLE - FIRST).astype(int)
    counts = {c: int(np.count_nonzero(cycle == c)) for c in range(-5, 33)}
    startup = sum(n for c, n in counts.items() if c < 0)
    sampling = [counts[c] for c in range(0, 21)]
    print(f"points = {len(time)}")
    print(f"startup_points = {startup}")
    print(f"sampling_points_per_cycle = {np.mean(sampling):.0f}")
    for k, c in enumerate(DECISIONS):
        print(f"decision_{9 - k}_points = {counts[c]}")
    print(f"tail_points = {sum(counts.get(c, 0) for c in range(31, 33))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
