#!/usr/bin/env python3
import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import blocks, converter, measure, range_rule  # noqa: E402

CYCLE = 1 / 32768
SIZE = (6.4, 4.0)
DPI = 100
NOISE_LIMIT_UV = 150
NOISE_CORNERS = ("tt", "ss_cold", "ff_hot")
CONVERSION_CODE = 682

# SNDR against level in dBFS of the wide range: 2 dB steps, 0.25 dB where the
# automatic mode changes range, and the tone of the SNDR rows in each range.
# The automatic curve releases after 1024 quiet frames (release_sel 3).
LEVELS = np.union1d(np.arange(0.0, -90.5, -2.0), np.arange(-12.0, -20.1, -0.25))
RELEASE_SEL = 3
NARROW_START = (512, True, 0)
MODES = ("wide", "narrow", "auto")


class PlotError(Exception):
    pass


def folder_of(path, what):
    path = Path(path)
    if not path.is_dir():
        raise PlotError(f"{what}: {path} is not a run folder")
    return path


# READING
# Every input is read and checked before the first plot is drawn, so a
# missing or wrong run leaves the plots in doc/ as they were.
def read_spectrum(model_folder):
    folder = folder_of(model_folder, "model run")
    params = blocks.corner_parameters(folder, run=blocks.read, values=blocks.header_values(folder))
    records = {}
    for narrow, name in ((False, "wide"), (True, "narrow")):
        codes = converter.sine_codes(params, narrow)
        records[name] = (converter.spectrum_dbfs(codes), converter.sndr_db(codes))
    return {"corner": folder.name, "records": records}


def read_dynamic_range(model_folder):
    folder = folder_of(model_folder, "model run")
    params = blocks.corner_parameters(folder, run=blocks.read, values=blocks.header_values(folder))
    narrow_dbfs = 20 * math.log10(params.vref(True) / params.vref(False))
    levels = np.union1d(LEVELS, [converter.TONE_DBFS, converter.TONE_DBFS + narrow_dbfs])[::-1]
    sndr = {mode: [] for mode in MODES + ("auto_rising",)}
    shares = {"auto": [], "auto_rising": []}
    for level in levels:
        records, ranges = converter.level_records(params, level, RELEASE_SEL)
        rising, rising_ranges = converter.level_records(params, level, RELEASE_SEL, NARROW_START)
        for mode in MODES:
            sndr[mode].append(converter.sndr_db(records[mode]))
        sndr["auto_rising"].append(converter.sndr_db(rising["auto"]))
        shares["auto"].append(ranges.mean())
        shares["auto_rising"].append(rising_ranges.mean())
    sndr = {mode: np.array(values) for mode, values in sndr.items()}
    shares = {mode: np.array(values) for mode, values in shares.items()}

    # Each mode up to the full scale of its largest range
    full_scale = {"wide": 0.0, "narrow": narrow_dbfs, "auto": 0.0}
    figures = {}
    for mode in MODES:
        kept = levels <= full_scale[mode] + 1e-9
        floor = converter.floor_dbfs(levels[kept], sndr[mode][kept])
        peak = int(np.argmax(np.where(kept, sndr[mode], -np.inf)))
        figures[mode] = {"peak_db": sndr[mode][peak], "peak_dbfs": levels[peak], "floor_dbfs": floor,
                         "range_db": full_scale[mode] - floor,
                         "zero_dbfs": converter.zero_sndr_dbfs(levels[kept], sndr[mode][kept])}
    ends = (shares["auto"][0], shares["auto_rising"][0], shares["auto"][-1], shares["auto_rising"][-1])
    if ends != (0, 0, 1, 1):
        raise PlotError(f"{folder}: the automatic mode is not narrow at the lowest level and wide at full scale")
    # The highest level that a falling tone converts wholly narrow, and the
    # lowest that a rising tone converts wholly wide
    changes = {"falling_dbfs": levels[shares["auto"] == 1].max(),
               "rising_dbfs": levels[shares["auto_rising"] == 0].min()}
    thresholds = {"release_dbfs": 20 * math.log10(range_rule.RELEASE_CODES / (converter.CODES / 2)),
                  "attack_dbfs": 20 * math.log10(1 - range_rule.ATTACK_CODES / (converter.CODES / 2)) + narrow_dbfs}
    return {"corner": folder.name, "levels": levels, "sndr": sndr, "shares": shares, "full_scale": full_scale,
            "figures": figures, "changes": changes, "thresholds": thresholds}


def read_linearity(sample_folder):
    folder = folder_of(sample_folder, "mismatch sample")
    if not re.fullmatch(r"\w+_sample_\d+", folder.name):
        raise PlotError(f"{folder}: not a mismatch sample folder (CORNER_sample_N)")
    params = blocks.sample_parameters(folder, run=blocks.read, values=blocks.header_values(folder))
    return {"sample": folder.name, "dnl": converter.dnl(params, narrow=False),
            "inl": converter.inl(params, narrow=False)}


def read_conversion(run_folder):
    folder = folder_of(run_folder, "conversion run")
    data = measure.read_wrdata(folder / "conversion.dat")
    time = measure.column(data, "time")
    values = blocks.header_values(folder, "run.sp")
    vdd = blocks.parameter("vdd", values)

    opened = measure.crossings(time, measure.column(data, "v(xdut.smp_top)"), vdd / 2, rising=False)
    ends = measure.crossings(time, measure.column(data, "v(eoc)"), vdd / 2, rising=True)
    if len(opened) != 1 or len(ends) != 1:
        raise PlotError(f"{folder}: smp_top fell {len(opened)} times and eoc rose {len(ends)} times, "
                        f"once each expected")
    read_at = ends[0] + 0.8 * CYCLE
    code = sum(measure.logic_level(time, measure.column(data, f"v(dout{bit})"), read_at, vdd) << bit
               for bit in range(converter.BITS))
    if code != CONVERSION_CODE:
        raise PlotError(f"{folder}: the frame gave code {code}, {CONVERSION_CODE} expected")

    window = (time >= opened[0] - CYCLE) & (time <= ends[0] + 0.5 * CYCLE)
    traces = {name: measure.column(data, f"v(xdut.{name})")[window]
              for name in ("xfront.top_p", "xfront.top_n", "clkc", "cmp")}
    lsb = 2 * (blocks.parameter("vrefp_wide", values) - blocks.parameter("vrefn_wide", values)) / converter.CODES
    return {"corner": folder.name, "time_us": (time[window] - opened[0]) * 1e6, "traces": traces,
            "vdd": vdd, "code": code, "input_mv": (CONVERSION_CODE - 511.5) * lsb * 1e3}


def read_noise(values_files):
    found = {}
    for path in map(Path, values_files):
        if not path.is_file():
            raise PlotError(f"{path}: no such values file")
        with path.open(newline="") as handle:
            for row in csv.DictReader(handle):
                if row.get("row") == "comparator_noise":
                    found[row["where"]] = float(row["value"])
    missing = [corner for corner in NOISE_CORNERS if corner not in found]
    if missing:
        raise PlotError(f"no comparator_noise row for {', '.join(missing)}")
    return [found[corner] for corner in NOISE_CORNERS]


# DRAWING
def figure(rows=1, **options):
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7})
    return plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, **options)


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI, metadata={"Software": "scripts/datasheet_plots.py"})
    plt.close(fig)
    print(f"{path}: {path.stat().st_size / 1024:.1f} kB")


def draw_spectrum(spectrum, out):
    frequency = np.arange(converter.TONE_SAMPLES // 2 + 1) * converter.SAMPLE_RATE / converter.TONE_SAMPLES
    tone_hz = converter.TONE_CYCLES * converter.SAMPLE_RATE / converter.TONE_SAMPLES
    fig, axes = figure(2, sharex=True)
    for axis, name, colour in ((axes[0], "wide", "tab:blue"), (axes[1], "narrow", "tab:red")):
        power, sndr = spectrum["records"][name]
        axis.plot(frequency, power, color=colour, linewidth=0.6, label=f"{name} range, SNDR {sndr:.2f} dB")
        axis.set_ylim(-140, 5)
        axis.set_ylabel("power (dBFS)")
        axis.grid(True, linewidth=0.3)
        axis.legend(loc="upper right")
    axes[1].set_xlim(0, converter.SAMPLE_RATE / 2)
    axes[1].set_xlabel("frequency (Hz)")
    axes[0].set_title(f"Model, {spectrum['corner']}: {converter.TONE_SAMPLES} samples, "
                      f"{converter.TONE_CYCLES} cycles at {tone_hz:.2f} Hz, {converter.TONE_DBFS:.0f} dBFS")
    save(fig, out / "datasheet_spectrum.png")


def draw_dynamic_range(dynamic, out):
    levels, sndr, figures = dynamic["levels"], dynamic["sndr"], dynamic["figures"]
    fig, axis = figure()
    # The automatic mode underlies the range that it holds
    axis.plot(levels, sndr["auto"], color="0.65", linewidth=4.0, solid_capstyle="butt",
              label=f"automatic, from reset, dynamic range {figures['auto']['range_db']:.1f} dB")
    differs = np.flatnonzero(dynamic["shares"]["auto"] != dynamic["shares"]["auto_rising"])
    if len(differs):
        span = slice(max(differs[0] - 1, 0), differs[-1] + 2)
        axis.plot(levels[span], sndr["auto_rising"][span], color="0.65", linewidth=2.5, linestyle="--",
                  label="automatic, from the narrow range")
    for mode, colour in (("wide", "tab:blue"), ("narrow", "tab:red")):
        kept = levels <= dynamic["full_scale"][mode] + 1e-9
        axis.plot(levels[kept], sndr[mode][kept], color=colour, linewidth=0.9,
                  label=f"{mode} range, dynamic range {figures[mode]['range_db']:.1f} dB")
    for name, level in (("release", dynamic["thresholds"]["release_dbfs"]),
                        ("attack", dynamic["thresholds"]["attack_dbfs"])):
        axis.axvline(level, color="grey", linewidth=0.5, linestyle=":")
        axis.text(level, -17, f"{name} {level:.1f} dBFS", rotation=90, ha="right", va="bottom", fontsize=7)
    axis.axhline(0, color="grey", linewidth=0.4)
    axis.set_xlim(levels.min(), 0)
    axis.set_ylim(-20, 65)
    axis.set_xlabel("input level (dBFS of the wide range)")
    axis.set_ylabel("SNDR (dB)")
    axis.set_title(f"Model, {dynamic['corner']}: {converter.TONE_SAMPLES} samples at "
                   f"{converter.TONE_CYCLES * converter.SAMPLE_RATE / converter.TONE_SAMPLES:.2f} Hz, "
                   f"release after {range_rule.RELEASE_FRAMES[RELEASE_SEL]} frames")
    axis.legend(loc="upper left")
    axis.grid(True, linewidth=0.3)
    save(fig, out / "datasheet_dynamic_range.png")
    for mode in MODES:
        found = figures[mode]
        print(f"{mode}: peak SNDR {found['peak_db']:.2f} dB at {found['peak_dbfs']:.2f} dBFS, floor "
              f"{found['floor_dbfs']:.2f} dBFS, dynamic range {found['range_db']:.2f} dB, "
              f"SNDR 0 dB at {found['zero_dbfs']:.2f} dBFS")
    print(f"auto: wholly narrow at and below {dynamic['changes']['falling_dbfs']:.2f} dBFS from reset, "
          f"wholly wide at and above {dynamic['changes']['rising_dbfs']:.2f} dBFS from the narrow range")


def draw_linearity(linearity, out):
    dnl, inl = linearity["dnl"], linearity["inl"]
    fig, axes = figure(2, sharex=True)
    axes[0].plot(np.arange(1, converter.CODES - 1), dnl, color="tab:blue", linewidth=0.6)
    axes[0].set_ylabel("DNL (LSB)")
    axes[0].set_title(f"Model, wide range, {linearity['sample'].replace('_', ' ')}: "
                      f"|DNL| <= {np.max(np.abs(dnl)):.3f} LSB, |INL| <= {np.max(np.abs(inl)):.3f} LSB")
    axes[1].plot(np.arange(1, converter.CODES), inl, color="tab:green", linewidth=0.6)
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    axes[1].set_xlim(0, converter.CODES)
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    save(fig, out / "datasheet_linearity.png")


def draw_conversion(conversion, out):
    t, traces, vdd = conversion["time_us"], conversion["traces"], conversion["vdd"]
    top_p, top_n = traces["xfront.top_p"], traces["xfront.top_n"]
    fig, axes = figure(3, sharex=True, gridspec_kw={"height_ratios": [3, 3, 1.4]})
    axes[0].plot(t, top_p, color="tab:blue", linewidth=0.8, label="top_p")
    axes[0].plot(t, top_n, color="tab:red", linewidth=0.8, label="top_n")
    axes[0].set_ylabel("top plate (V)")
    axes[0].legend(loc="upper right", ncol=2)
    axes[0].set_title(f"Schematic, extracted comparator, {conversion['corner']}: one wide frame, "
                      f"input {conversion['input_mv']:+.1f} mV, code {conversion['code']}")
    axes[1].plot(t, (top_p - top_n) * 1e3, color="black", linewidth=0.8)
    axes[1].axhline(0, color="grey", linewidth=0.4)
    axes[1].set_ylabel("top_p - top_n (mV)")
    axes[1].set_ylim(-300, 300)
    axes[2].plot(t, traces["clkc"] / vdd, color="tab:purple", linewidth=0.7)
    axes[2].plot(t, traces["cmp"] / vdd + 1.2, color="tab:orange", linewidth=0.7)
    axes[2].set_yticks([0.5, 1.7], ["clkc", "cmp"])
    axes[2].set_xlabel("time after smp_top falls (us)")
    axes[2].set_xlim(t[0], t[-1])
    for axis in axes[:2]:
        axis.grid(True, linewidth=0.3)
    save(fig, out / "datasheet_conversion.png")


def draw_noise(values, out):
    fig, axis = figure()
    bars = axis.bar(NOISE_CORNERS, values, width=0.5, color="tab:blue")
    axis.bar_label(bars, fmt="%.1f", fontsize=8)
    axis.axhline(NOISE_LIMIT_UV, color="tab:red", linewidth=1.0, linestyle="--",
                 label=f"specification, at most {NOISE_LIMIT_UV} uV rms")
    axis.set_ylim(0, 180)
    axis.set_ylabel("input-referred noise (uV rms)")
    axis.set_title("Extracted comparator, .noise estimate at the integration operating point")
    axis.legend(loc="upper left")
    axis.grid(True, axis="y", linewidth=0.3)
    save(fig, out / "datasheet_comparator_noise.png")


# FRAME TIMING
# Edges in cycles from the rising edge of cycle 0 (angle-range architecture, Frame)
FRAME = (
    ("clk", [(cycle, cycle + 0.5) for cycle in range(32)]),
    ("smp", [(1, 20)]),
    ("smp_top", [(1, 19.5)]),
    ("conv", [(21, 32)]),
    ("clkc", [(cycle + 0.5, cycle + 1) for cycle in range(21, 31)]),
    ("eoc", [(31, 32)]),
)
LABELLED_CYCLES = (0, 1, 5, 10, 15, 19, 20, 21, 25, 31, 32)


def draw_timing(out):
    fig, axis = figure()
    for index, (name, pulses) in enumerate(FRAME):
        base = (len(FRAME) - 1 - index) * 1.5
        x, y = [0], [base]
        for rise, fall in pulses:
            x += [rise, rise, fall, fall]
            y += [base, base + 1, base + 1, base]
        x.append(32)
        y.append(base)
        axis.plot(x, y, color="black" if name == "clk" else "tab:blue", linewidth=0.9)
        axis.text(-0.4, base + 0.5, name, ha="right", va="center")
    for cycle in (1, 19, 20, 21, 31):
        axis.axvline(cycle, color="grey", linewidth=0.4, linestyle=":")
    axis.set_xlim(-3.5, 32.5)
    axis.set_xticks(range(33), [str(c) if c in LABELLED_CYCLES else "" for c in range(33)])
    axis.set_yticks([])
    axis.set_xlabel("clk cycle (30.5 us each)")
    axis.set_title("One frame: track 1 to 20, hold from 19.5, ten decisions 21.5 to 30.5, code at 31")
    for side in ("top", "right", "left"):
        axis.spines[side].set_visible(False)
    save(fig, out / "datasheet_timing.png")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", required=True, help="model run folder at one corner, spec/model/CORNER")
    parser.add_argument("--sample", required=True, help="model mismatch sample folder, spec/model/CORNER_sample_N")
    parser.add_argument("--conversion", required=True, help="conversion run folder, spec/conversion/CORNER")
    parser.add_argument("--noise", required=True, nargs="+", help="values.csv of comparator_noise runs")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        if not out.is_dir():
            raise PlotError(f"{out} is not a folder")
        spectrum = read_spectrum(args.model)
        dynamic = read_dynamic_range(args.model)
        linearity = read_linearity(args.sample)
        conversion = read_conversion(args.conversion)
        noise = read_noise(args.noise)
    except (PlotError, converter.ModelError, measure.MeasureError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1

    draw_spectrum(spectrum, out)
    draw_dynamic_range(dynamic, out)
    draw_linearity(linearity, out)
    draw_conversion(conversion, out)
    draw_noise(noise, out)
    draw_timing(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
