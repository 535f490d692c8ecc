#!/usr/bin/env python3
"""Reads a converter run written by ngspice's wrdata and prints its figures."""
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

BITS = 10
CODES = 2 ** BITS
RANGE_MISMATCH_LSB = CODES
SAMPLE_NODE = "v(xdut.smp_top)"
SOURCES = {
    "vdd": ("v(vdd)", "i(vvdd)"),
    "refp_wide": ("v(refp_wide_src)", "i(vrefp_wide)"),
    "refn_wide": ("v(refn_wide_src)", "i(vrefn_wide)"),
    "refp_narrow": ("v(refp_narrow_src)", "i(vrefp_narrow)"),
    "refn_narrow": ("v(refn_narrow_src)", "i(vrefn_narrow)"),
    "vcm": ("v(vcm_src)", "i(vvcm)"),
}


class MeasureError(Exception):
    pass


# READING

def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    names = lines[0]
    try:
        rows = np.array([[float(x) for x in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the {len(names)} named columns")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: non-finite values")
    if np.any(np.diff(rows[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: rows[:, index] for index, name in enumerate(names)}


def column(data, name):
    if name not in data:
        raise MeasureError(f"no column {name}")
    return data[name]


# WAVEFORMS

def crossings(time, values, level, rising):
    """Times at which values cross level in the given direction, by linear interpolation."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def logic_level(time, values, at, vdd):
    """Logic value of a node at a time. A level between 30% and 70% of vdd is an error."""
    volts = float(np.interp(at, time, values))
    if volts > 0.7 * vdd:
        return 1
    if volts < 0.3 * vdd:
        return 0
    raise MeasureError(f"level {volts:.3f} V at {at * 1e6:.2f} us is neither 0 nor 1")


# CONVERTER

def ideal_code(vdiff, vref):
    """Ideal quantiser: (D - 512) LSB <= vdiff < (D - 511) LSB, clipped to the code range."""
    lsb = 2 * vref / CODES
    return int(min(max(math.floor(vdiff / lsb) + CODES // 2, 0), CODES - 1))


def frames(data, vdd):
    """Each converted frame: its code, its range and the input held at its sampling instant."""
    time = column(data, "time")
    eoc = column(data, "v(eoc)")
    sample_edges = crossings(time, column(data, SAMPLE_NODE), vdd / 2, rising=False)
    result = []
    for rise, fall in zip(crossings(time, eoc, vdd / 2, True), crossings(time, eoc, vdd / 2, False)):
        if fall <= rise:
            continue
        read_at = fall - 0.1 * (fall - rise)
        code = 0
        for bit in range(BITS):
            code |= logic_level(time, column(data, f"v(dout{bit})"), read_at, vdd) << bit
        earlier = sample_edges[sample_edges < rise]
        if len(earlier) == 0:
            raise MeasureError(f"no sampling edge before the end of conversion at {rise * 1e6:.2f} us")
        sampled = earlier[-1]
        vdiff = float(np.interp(sampled, time, column(data, "v(vinp_src)"))
                      - np.interp(sampled, time, column(data, "v(vinn_src)")))
        result.append({
            "end": rise,
            "code": code,
            "narrow": logic_level(time, column(data, "v(dout_narrow)"), read_at, vdd),
            "pin_narrow": logic_level(time, column(data, "v(narrow_src)"), sampled, vdd),
            "vdiff": vdiff,
        })
    return result


def code_error(frame, vref_wide, vref_narrow):
    """Code error against the ideal quantiser of the range on the pin. A frame
    converted in the other range counts as a whole-scale error."""
    if frame["narrow"] != frame["pin_narrow"]:
        return RANGE_MISMATCH_LSB
    vref = vref_narrow if frame["narrow"] else vref_wide
    return abs(frame["code"] - ideal_code(frame["vdiff"], vref))


def offset_mv(frame, vref_narrow):
    """Input-referred offset of a zero-input narrow frame, from its code, to half an LSB."""
    if not frame["narrow"]:
        raise MeasureError("the offset frame was converted in the wide range")
    lsb = 2 * vref_narrow / CODES
    return ((frame["code"] - CODES // 2 + 0.5) * lsb - frame["vdiff"]) * 1e3


def average_power(data, start, stop):
    """Power delivered by the bench's supplies over [start, stop]."""
    time = column(data, "time")
    window = (time >= start) & (time <= stop)
    if stop <= start or np.count_nonzero(window) < 3:
        raise MeasureError("power window holds too few points")
    total = 0.0
    for volts_name, amps_name in SOURCES.values():
        volts = column(data, volts_name)[window]
        amps = column(data, amps_name)[window]
        energy = -np.trapezoid(volts * amps, time[window])
        total += energy
    return total / (stop - start)


# COMMANDS

def parameter(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise MeasureError(f"SIGNOFF_{name.upper()} is not set")
    return float(value)


def converter(data, expected_frames):
    vdd = parameter("vdd")
    vref_wide = parameter("vrefp_wide") - parameter("vrefn_wide")
    vref_narrow = parameter("vrefp_narrow") - parameter("vrefn_narrow")
    found = frames(data, vdd)
    if len(found) != expected_frames:
        raise MeasureError(f"{len(found)} frames converted, {expected_frames} expected")
    for index, frame in enumerate(found):
        print(f"frame {index}: vdiff {frame['vdiff'] * 1e3:+.4f} mV, narrow {frame['narrow']}, "
              f"code {frame['code']}")
    print(f"error_lsb = {max(code_error(f, vref_wide, vref_narrow) for f in found)}")
    wide = [k for k in range(1, len(found)) if not found[k]["narrow"]]
    if not wide:
        raise MeasureError("no whole wide-range frame for power")
    power = average_power(data, found[wide[0] - 1]["end"], found[wide[0]]["end"])
    print(f"power_nw = {power * 1e9:.2f}")


def offset(data):
    found = frames(data, parameter("vdd"))
    if len(found) != 1:
        raise MeasureError(f"{len(found)} frames converted, 1 expected")
    print(f"offset_mv = {offset_mv(found[0], parameter('vrefp_narrow') - parameter('vrefn_narrow')):.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("what", choices=["converter", "offset"])
    parser.add_argument("--data", default=None, help="wrdata file, default $SIGNOFF_DIR/WHAT.dat")
    parser.add_argument("--frames", type=int, default=4)
    args = parser.parse_args(argv)
    try:
        path = args.data or Path(os.environ.get("SIGNOFF_DIR", ".")) / f"{args.what}.dat"
        data = read_wrdata(path)
        if args.what == "converter":
            converter(data, args.frames)
        else:
            offset(data)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
