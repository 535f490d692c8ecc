#!/usr/bin/env python3
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import range_rule

BITS = 10
CODES = 2 ** BITS
RANGE_MISMATCH_LSB = CODES
RANGE_NAMES = ("wide", "narrow")
SAMPLE_NODE = "v(xdut.smp_top)"
CYCLE = 1 / 32768
FRAME_CYCLES = 32
TIMING_TOLERANCE = 0.05 * CYCLE
# The range pins count at the rising edge that starts cycle 30 of the frame
# before, 33 cycles ahead of the edge that raises eoc. They are read a twentieth
# of a cycle ahead of that edge.
PIN_NODES = {
    "narrow": "v(narrow_src)",
    "auto_range": "v(auto_src)",
    "release_sel1": "v(release_sel1_src)",
    "release_sel0": "v(release_sel0_src)",
}
PIN_CYCLES = 33 + TIMING_TOLERANCE / CYCLE
# The bench's sources. refn and vcm take charge back during conversion, and a
# source that takes back energy counts zero, because a reference buffer does
# not return the energy that it sinks.
SOURCES = {
    "vdd": ("v(vdd)", "i(vvdd)"),
    "refp_wide": ("v(refp_wide_src)", "i(vrefp_wide)"),
    "refn_wide": ("v(refn_wide_src)", "i(vrefn_wide)"),
    "refp_narrow": ("v(refp_narrow_src)", "i(vrefp_narrow)"),
    "refn_narrow": ("v(refn_narrow_src)", "i(vrefn_narrow)"),
    "vcm": ("v(vcm_src)", "i(vvcm)"),
}


# d_cosim and the Icarus shim only warn when the control is dead or late, and
# then hold every output at zero.
COSIM_FAULTS = (
    "mismatched XSPICE/co-simulator",
    "d_cosim failed to load",
    "Cannot open shared library",
    "no entry function",
    "Unable to open input file",
    "impossible delay",
    "simulated event is in the past",
    "requested output in the past",
    "Event queue overflow",
)


class MeasureError(Exception):
    pass


def check_cosim_log(path):
    """Fails on any warning of the co-simulated control in an ngspice log."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such log")
    for line in path.read_text(errors="replace").splitlines():
        if any(fault in line for fault in COSIM_FAULTS):
            raise MeasureError(f"co-simulated control: {line.strip()}")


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
    """Each converted frame: its code, its range, the inputs held at its sampling
    instant, the range pins that set it and the range that the rule gives."""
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
        pins_at = rise - PIN_CYCLES * CYCLE
        if pins_at < time[0]:
            raise MeasureError(f"the range pins of the frame ending at {rise * 1e6:.2f} us count before the run")
        vinp = float(np.interp(sampled, time, column(data, "v(vinp_src)")))
        vinn = float(np.interp(sampled, time, column(data, "v(vinn_src)")))
        result.append({
            "end": rise,
            "code": code,
            "narrow": logic_level(time, column(data, "v(dout_narrow)"), read_at, vdd),
            "pins": {name: logic_level(time, column(data, node), pins_at, vdd)
                     for name, node in PIN_NODES.items()},
            "vinp": vinp,
            "vinn": vinn,
            "vdiff": vinp - vinn,
        })
    rule_ranges(result)
    return result


def rule_ranges(found):
    """Sets each frame's rule_narrow: the range that the pins of the frame before
    give, or with auto_range high the automatic rule from the frame before. The
    first frame follows reset."""
    code, narrow, count = range_rule.RESET_STATE
    for frame in found:
        pins = frame["pins"]
        release_sel = 2 * pins["release_sel1"] + pins["release_sel0"]
        rule, count = range_rule.next_range(code, narrow, count, pins["auto_range"], release_sel, pins["narrow"])
        frame["rule_narrow"] = int(rule)
        # The logic goes on from the range it took, right or wrong.
        code, narrow = frame["code"], bool(frame["narrow"])
    return found


def check_frame_timing(data, vdd, found):
    """The control moved as the frame says: smp_top falls once a frame, 11.5
    cycles before eoc rises, and frames follow each other every 32 cycles."""
    time = column(data, "time")
    sample_edges = crossings(time, column(data, SAMPLE_NODE), vdd / 2, rising=False)
    if len(sample_edges) != len(found):
        raise MeasureError(f"smp_top fell {len(sample_edges)} times in {len(found)} frames")
    for index, (sampled, frame) in enumerate(zip(sample_edges, found)):
        if abs(frame["end"] - sampled - 11.5 * CYCLE) > TIMING_TOLERANCE:
            raise MeasureError(f"frame {index}: eoc rose {(frame['end'] - sampled) / CYCLE:.2f} cycles "
                               f"after smp_top fell, 11.5 expected")
    for index in range(1, len(found)):
        period = found[index]["end"] - found[index - 1]["end"]
        if abs(period - FRAME_CYCLES * CYCLE) > TIMING_TOLERANCE:
            raise MeasureError(f"frame {index} ended {period / CYCLE:.2f} cycles after the one before")


def code_error(frame, vref_wide, vref_narrow):
    """Code error against the ideal quantiser of the range that the rule gives.
    A frame converted in the other range counts as a whole-scale error."""
    if frame["narrow"] != frame["rule_narrow"]:
        return RANGE_MISMATCH_LSB
    return range_error(frame, vref_wide, vref_narrow)


def range_error(frame, vref_wide, vref_narrow):
    """Code error against the ideal quantiser of the range that dout_narrow gives."""
    vref = vref_narrow if frame["narrow"] else vref_wide
    return abs(frame["code"] - ideal_code(frame["vdiff"], vref))


def offset_mv(frame, vref_narrow):
    """Input-referred offset of a zero-input narrow frame, from its code, to half an LSB."""
    if not frame["narrow"]:
        raise MeasureError("the offset frame was converted in the wide range")
    lsb = 2 * vref_narrow / CODES
    return ((frame["code"] - CODES // 2 + 0.5) * lsb - frame["vdiff"]) * 1e3


def delivered_power(data, volts_name, amps_name, start, stop):
    """Average power that one source delivers over [start, stop]. ngspice's
    branch current flows into the positive terminal, so delivery is negative."""
    time = column(data, "time")
    window = (time >= start) & (time <= stop)
    if stop <= start or np.count_nonzero(window) < 3:
        raise MeasureError("power window holds too few points")
    volts = column(data, volts_name)[window]
    amps = column(data, amps_name)[window]
    return -np.trapezoid(volts * amps, time[window]) / (stop - start)


def source_powers(data, start, stop):
    """Power of each bench source over [start, stop], a source that takes energy back counting zero."""
    return {name: max(delivered_power(data, volts, amps, start, stop), 0.0)
            for name, (volts, amps) in SOURCES.items()}


# COMMANDS

def parameter(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise MeasureError(f"SIGNOFF_{name.upper()} is not set")
    return float(value)


def reference_spans():
    """refp - refn of the wide and the narrow pair at the run's corner."""
    return (parameter("vrefp_wide") - parameter("vrefn_wide"),
            parameter("vrefp_narrow") - parameter("vrefn_narrow"))


def checked_frames(data, log, expected_frames):
    """Frames of a co-simulated run, each with its code, its range and its held inputs, after the
    control's log, the frame count and the timing of smp_top and eoc have been checked."""
    check_cosim_log(log)
    vdd = parameter("vdd")
    found = frames(data, vdd)
    if len(found) != expected_frames:
        raise MeasureError(f"{len(found)} frames converted, {expected_frames} expected")
    check_frame_timing(data, vdd, found)
    return found


def print_frame(index, frame, vref_wide, vref_narrow):
    vref = vref_narrow if frame["rule_narrow"] else vref_wide
    common = (frame["vinp"] + frame["vinn"]) / 2
    print(f"frame {index}: vdiff {frame['vdiff'] * 1e3:+.4f} mV, common mode {common:.4f} V, "
          f"range {RANGE_NAMES[frame['narrow']]}, code {frame['code']}, "
          f"ideal {ideal_code(frame['vdiff'], vref)} in the {RANGE_NAMES[frame['rule_narrow']]} range")


def converter(data, log, expected_frames):
    """Code error of every frame, and the power of each source over the first whole wide frame."""
    vref_wide, vref_narrow = reference_spans()
    found = checked_frames(data, log, expected_frames)
    for index, frame in enumerate(found):
        print_frame(index, frame, vref_wide, vref_narrow)
    error = max(code_error(f, vref_wide, vref_narrow) for f in found)
    wide = [k for k in range(1, len(found)) if not found[k]["narrow"]]
    if not wide:
        raise MeasureError("no whole wide-range frame for power")
    return error, source_powers(data, found[wide[0] - 1]["end"], found[wide[0]]["end"])


def auto_range(data, log, expected_frames, planned=None):
    """Code error of every frame in the range that dout_narrow gives, and the number
    of frames converted in another range than the rule's. planned is the string of
    the rule's ranges (w or n a frame) that the deck was laid out to give."""
    vref_wide, vref_narrow = reference_spans()
    found = checked_frames(data, log, expected_frames)
    for index, frame in enumerate(found):
        print_frame(index, frame, vref_wide, vref_narrow)
    ruled = "".join("n" if frame["rule_narrow"] else "w" for frame in found)
    if planned is not None and ruled != planned:
        raise MeasureError(f"the rule gave the ranges {ruled}, the deck was laid out for {planned}")
    error = max(range_error(frame, vref_wide, vref_narrow) for frame in found)
    wrong = sum(frame["narrow"] != frame["rule_narrow"] for frame in found)
    return error, wrong


def agreement_errors(found, model_codes):
    """Largest code difference between model and transistors in the wide and the narrow
    range. A frame that the transistors converted in the other range counts as a
    whole-scale error."""
    if len(model_codes) != len(found):
        raise MeasureError(f"{len(model_codes)} model codes for {len(found)} frames")
    worst = {0: None, 1: None}
    for index, (frame, model) in enumerate(zip(found, model_codes)):
        try:
            number = float(model)
        except (TypeError, ValueError):
            number = math.nan
        if not (math.isfinite(number) and number.is_integer() and 0 <= number < CODES):
            raise MeasureError(f"frame {index}: the model gave {model!r}, not a code")
        if frame["narrow"] != frame["rule_narrow"]:
            error = RANGE_MISMATCH_LSB
        else:
            error = abs(frame["code"] - int(number))
        previous = worst[frame["rule_narrow"]]
        worst[frame["rule_narrow"]] = error if previous is None else max(previous, error)
    for narrow, name in ((0, "wide"), (1, "narrow")):
        if worst[narrow] is None:
            raise MeasureError(f"no frame in the {name} range")
    return worst[0], worst[1]


def print_converter(error, powers):
    print(f"error_lsb = {error}")
    for name, power in powers.items():
        print(f"power_{name}_nw = {power * 1e9:.2f}")


# Edges of the logic deck's frame, in cycles from the rising edge of cycle 0
LOGIC_EDGES = (
    ("v(smp)", True, 1), ("v(smp)", False, 20),
    ("v(smp_top)", True, 1), ("v(smp_top)", False, 19.5),
    ("v(conv)", True, 21), ("v(conv)", False, 32),
    ("v(eoc)", True, 31), ("v(eoc)", False, 32),
)
FIRST_DECISION = 21


def logic_power(data, vdd):
    """Supply power of the logic over one frame, after checking that the frame is right
    and that dout holds the code that the comparator pattern spelled."""
    time = column(data, "time")
    ends = crossings(time, column(data, "v(eoc)"), vdd / 2, rising=True)
    if len(ends) != 1:
        raise MeasureError(f"eoc rose {len(ends)} times in the logic deck, once expected")
    start = ends[0] - 31 * CYCLE
    for node, rising, cycle in LOGIC_EDGES:
        edges = crossings(time, column(data, node), vdd / 2, rising)
        if len(edges) != 1 or abs(edges[0] - start - cycle * CYCLE) > TIMING_TOLERANCE:
            seen = ", ".join(f"{(t - start) / CYCLE:.2f}" for t in edges)
            raise MeasureError(f"{node} {'rose' if rising else 'fell'} at cycles [{seen}], {cycle} expected")
    clocks = crossings(time, column(data, "v(clkc)"), vdd / 2, rising=True)
    wanted = start + (np.arange(FIRST_DECISION, FIRST_DECISION + BITS) + 0.5) * CYCLE
    if len(clocks) != BITS or np.max(np.abs(clocks - wanted)) > TIMING_TOLERANCE:
        raise MeasureError(f"clkc rose {len(clocks)} times, not once in each decision cycle")

    expected = 0
    for k in range(BITS):
        taken = start + (FIRST_DECISION + 1 + k - 0.01) * CYCLE
        expected |= logic_level(time, column(data, "v(cmp_src)"), taken, vdd) << (BITS - 1 - k)
    read_at = start + 31.5 * CYCLE
    code = sum(logic_level(time, column(data, f"v(dout{bit})"), read_at, vdd) << bit for bit in range(BITS))
    if code != expected:
        raise MeasureError(f"dout is {code}, the comparator spelled {expected}")
    if logic_level(time, column(data, "v(dout_narrow)"), read_at, vdd) != 0:
        raise MeasureError("dout_narrow is 1 for a wide frame")
    return delivered_power(data, "v(vlogic)", "i(vlogic)", start - 0.1 * CYCLE, start + 31.9 * CYCLE), code


def offset(data, log):
    check_cosim_log(log)
    vdd = parameter("vdd")
    found = frames(data, vdd)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} frames converted, 1 expected")
    check_frame_timing(data, vdd, found)
    print(f"offset_mv = {offset_mv(found[0], parameter('vrefp_narrow') - parameter('vrefn_narrow')):.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("what", choices=["converter", "offset", "logic", "auto_range"])
    parser.add_argument("--data", default=None, help="wrdata file, default $SIGNOFF_DIR/WHAT.dat")
    parser.add_argument("--log", default=None, help="ngspice log, default $SIGNOFF_DIR/run.log")
    parser.add_argument("--frames", type=int, default=4)
    parser.add_argument("--ranges", default=None, help="the rule's ranges that the deck is laid out for, w or n a frame")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data_name = {"logic": "logic_power.dat"}.get(args.what, f"{args.what}.dat")
    try:
        data = read_wrdata(args.data or folder / data_name)
        log = args.log or folder / "run.log"
        if args.what == "converter":
            print_converter(*converter(data, log, args.frames))
        elif args.what == "auto_range":
            error, wrong = auto_range(data, log, args.frames, args.ranges)
            print(f"error_lsb = {error}")
            print(f"wrong_frames = {wrong}")
        elif args.what == "logic":
            power, code = logic_power(data, parameter("vdd"))
            print(f"logic_code = {code}")
            print(f"power_logic_nw = {power * 1e9:.2f}")
        else:
            offset(data, log)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
