import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CLEAN_LOG = CASES / "cosim_clean.log"
VDD = 1.8
CYCLE = 1 / 32768
WIDE = 0.5
NARROW = 0.125


@pytest.fixture(autouse=True)
def corner(monkeypatch):
    for name, value in {"vdd": 1.8, "vrefp_wide": 1.15, "vrefn_wide": 0.65,
                        "vrefp_narrow": 0.9625, "vrefn_narrow": 0.8375}.items():
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", str(value))


PRE = 32  # cycles of start-up ahead of frame 0


def default_pins(frames):
    """Each frame's range pin set at cycle 25 of the frame before, automatic mode off."""
    return [(-PRE, frames[0][1], 0, 0)] + [(32 * k - 7, frames[k][1], 0, 0) for k in range(1, len(frames))]


def write_run(path, frames, vdd_current=-100e-9, ref_current=-10e-9, pins=None):
    """A run of frames, each (vdiff, narrow_pin, code, narrow_out), at 64 points a
    cycle after a start-up of PRE cycles. pins lists steps of (cycle, narrow,
    auto_range, release_sel), in cycles from frame 0's cycle 0."""
    steps = 64
    time = np.arange((len(frames) + 1) * 32 * steps + steps) * CYCLE / steps
    cycle = (time / CYCLE).astype(int) - PRE
    columns = {"time": time}
    phase = cycle % 32
    half = (time / CYCLE * 2).astype(int) % 64
    running = (cycle >= 0) & (cycle < len(frames) * 32)
    columns[measure.SAMPLE_NODE] = np.where((half >= 2) & (half < 39) & running, VDD, 0.0)
    columns["v(eoc)"] = np.where((phase == 31) & running, VDD, 0.0)
    frame_of = np.clip(cycle // 32, 0, len(frames) - 1)
    shown = np.maximum((cycle - 31) // 32, -1)
    for bit in range(10):
        columns[f"v(dout{bit})"] = np.array(
            [VDD * ((frames[k][2] >> bit) & 1) if k >= 0 else 0.0 for k in shown])
    columns["v(dout_narrow)"] = np.array([VDD * frames[k][3] if k >= 0 else 0.0 for k in shown])
    columns["v(vinp_src)"] = np.array([0.9 + frames[k][0] / 2 for k in frame_of])
    columns["v(vinn_src)"] = np.array([0.9 - frames[k][0] / 2 for k in frame_of])
    steps_in = sorted(default_pins(frames) if pins is None else pins)
    now = time / CYCLE - PRE
    for name, level in (("v(narrow_src)", lambda p: p[1]), ("v(auto_src)", lambda p: p[2]),
                        ("v(release_sel1_src)", lambda p: p[3] >> 1), ("v(release_sel0_src)", lambda p: p[3] & 1)):
        values = np.full_like(time, VDD * level(steps_in[0]))
        for step in steps_in[1:]:
            values[now >= step[0]] = VDD * level(step)
        columns[name] = values
    for name, (volts, amps) in measure.SOURCES.items():
        level = {"vdd": VDD, "vcm": 0.9}.get(name, 1.0)
        columns[volts] = np.full_like(time, level)
        columns[amps] = np.full_like(time, vdd_current if name == "vdd" else ref_current)
    names = list(columns)
    rows = np.column_stack([columns[n] for n in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{x:.9e}" for x in row) + "\n")
    return path


def centre(code, vref):
    return (code - 512 + 0.5) * 2 * vref / 1024


# IDEAL QUANTISER

def test_ideal_code_known_values():
    lsb = 2 * WIDE / 1024
    assert measure.ideal_code(0.0, WIDE) == 512
    assert measure.ideal_code(-1e-9, WIDE) == 511
    assert measure.ideal_code(300.5 * lsb, WIDE) == 812
    assert measure.ideal_code(300.5 * lsb / 4, NARROW) == 812
    assert measure.ideal_code(-0.6, WIDE) == 0
    assert measure.ideal_code(0.6, WIDE) == 1023


def test_ideal_code_sign():
    assert measure.ideal_code(0.1, WIDE) > 512 > measure.ideal_code(-0.1, WIDE)


# FRAMES AND CODE ERROR

def test_frames_read_codes_and_inputs(tmp_path):
    plan = [(centre(812, WIDE), 0, 812, 0), (centre(300, WIDE), 0, 301, 0),
            (centre(700, NARROW), 1, 700, 1), (centre(350, NARROW), 1, 348, 1)]
    data = measure.read_wrdata(write_run(tmp_path / "run.dat", plan))
    found = measure.frames(data, VDD)
    assert [f["code"] for f in found] == [812, 301, 700, 348]
    assert [f["narrow"] for f in found] == [0, 0, 1, 1]
    assert found[2]["vdiff"] == pytest.approx(centre(700, NARROW), abs=1e-9)
    errors = [measure.code_error(f, WIDE, NARROW) for f in found]
    assert errors == [0, 1, 0, 2]


def test_worst_error_either_order(tmp_path, capsys):
    for plan in ([(centre(812, WIDE), 0, 815, 0), (centre(300, WIDE), 0, 300, 0)],
                 [(centre(300, WIDE), 0, 300, 0), (centre(812, WIDE), 0, 815, 0)]):
        path = write_run(tmp_path / "run.dat", plan)
        assert measure.main(["converter", "--data", str(path), "--log", str(CLEAN_LOG), "--frames", "2"]) == 0
        assert "error_lsb = 3" in capsys.readouterr().out


def test_wrong_range_is_a_whole_scale_error(tmp_path):
    data = measure.read_wrdata(write_run(tmp_path / "run.dat", [(centre(700, NARROW), 1, 700, 0)]))
    frame = measure.frames(data, VDD)[0]
    assert measure.code_error(frame, WIDE, NARROW) == 1024


# RANGE RULE
# Frames of the automatic deck: quiet wide codes, a clipped narrow code, the
# step in the wide range, quiet wide codes again and a narrow code.
AUTO_PLAN = [(centre(540, WIDE), 0, 540, 0), (centre(470, WIDE), 0, 470, 0), (0.2, 0, 1023, 1),
             (centre(716, WIDE), 0, 716, 0), (centre(500, WIDE), 0, 500, 0), (centre(560, WIDE), 0, 560, 0),
             (centre(300, NARROW), 0, 300, 1)]
AUTO_PINS = [(-PRE, 0, 1, 0)]


def test_late_pin_change_applies_a_frame_later(tmp_path, capsys):
    # The pin rises in cycle 31 of frame 1, after the edge that starts cycle 30,
    # so the logic converts frame 2 in the wide range and frame 3 in the narrow.
    plan = [(centre(300, WIDE), 0, 300, 0), (centre(301, WIDE), 0, 301, 0),
            (centre(302, WIDE), 1, 302, 0), (centre(303, NARROW), 1, 303, 1)]
    late = [(-PRE, 0, 0, 0), (32 + 31, 1, 0, 0)]
    path = write_run(tmp_path / "run.dat", plan, pins=late)
    found = measure.frames(measure.read_wrdata(path), VDD)
    assert [f["rule_narrow"] for f in found] == [0, 0, 0, 1]
    assert max(measure.code_error(f, WIDE, NARROW) for f in found) == 0
    assert measure.main(["converter", "--data", str(path), "--log", str(CLEAN_LOG), "--frames", "4"]) == 0
    assert "error_lsb = 0" in capsys.readouterr().out
    # The same pins with frame 2 converted in the narrow range
    wrong = plan[:2] + [(centre(302, NARROW), 1, 302, 1)] + plan[3:]
    found = measure.frames(measure.read_wrdata(write_run(tmp_path / "wrong.dat", wrong, pins=late)), VDD)
    assert measure.code_error(found[2], WIDE, NARROW) == 1024


def test_pin_change_before_cycle_30_applies_to_the_next_frame(tmp_path):
    plan = [(centre(300, WIDE), 0, 300, 0), (centre(301, WIDE), 0, 301, 0), (centre(303, NARROW), 1, 303, 1)]
    early = [(-PRE, 0, 0, 0), (32 + 29, 1, 0, 0)]
    found = measure.frames(measure.read_wrdata(write_run(tmp_path / "run.dat", plan, pins=early)), VDD)
    assert [f["rule_narrow"] for f in found] == [0, 0, 1]


def test_automatic_rule_gives_each_range(tmp_path, capsys):
    path = write_run(tmp_path / "auto.dat", AUTO_PLAN, pins=AUTO_PINS)
    found = measure.frames(measure.read_wrdata(path), VDD)
    assert "".join("n" if f["rule_narrow"] else "w" for f in found) == "wwnwwwn"
    assert measure.main(["auto_range", "--data", str(path), "--log", str(CLEAN_LOG), "--frames", "7",
                         "--ranges", "wwnwwwn"]) == 0
    out = capsys.readouterr().out
    assert "error_lsb = 0" in out and "wrong_frames = 0" in out


def test_automatic_rule_counts_frames_in_the_wrong_range(tmp_path, capsys):
    # The logic missed the first release and converted frame 2 in the wide range.
    plan = AUTO_PLAN[:2] + [(0.2, 0, 716, 0)] + AUTO_PLAN[3:]
    path = write_run(tmp_path / "auto.dat", plan, pins=AUTO_PINS)
    assert measure.main(["auto_range", "--data", str(path), "--log", str(CLEAN_LOG), "--frames", "7"]) == 0
    out = capsys.readouterr().out
    assert "error_lsb = 0" in out and "wrong_frames = 1" in out


def test_automatic_code_judged_in_its_own_range(tmp_path):
    plan = list(AUTO_PLAN)
    plan[6] = (centre(300, NARROW), 0, 303, 1)
    data = measure.read_wrdata(write_run(tmp_path / "auto.dat", plan, pins=AUTO_PINS))
    assert measure.auto_range(data, CLEAN_LOG, 7) == (3, 0)


def test_automatic_deck_laid_out_otherwise_fails(tmp_path):
    data = measure.read_wrdata(write_run(tmp_path / "auto.dat", AUTO_PLAN, pins=[(-PRE, 0, 1, 1)]))
    with pytest.raises(measure.MeasureError, match="laid out for wwnwwwn"):
        measure.auto_range(data, CLEAN_LOG, 7, "wwnwwwn")


def test_missing_pin_column_fails(tmp_path):
    data = measure.read_wrdata(write_run(tmp_path / "run.dat", [(0.1, 0, 716, 0)]))
    del data["v(auto_src)"]
    with pytest.raises(measure.MeasureError, match="auto_src"):
        measure.frames(data, VDD)


def test_missing_frame_fails(tmp_path):
    path = write_run(tmp_path / "run.dat", [(0.1, 0, 716, 0)])
    assert measure.main(["converter", "--data", str(path), "--log", str(CLEAN_LOG), "--frames", "4"]) == 1


# POWER

def power_parts(text):
    return {line.split("=")[0].strip(): float(line.split("=")[1])
            for line in text.splitlines() if line.startswith("power_")}


def test_power_known_value(tmp_path, capsys):
    plan = [(0.1, 0, 716, 0), (0.1, 0, 716, 0)]
    path = write_run(tmp_path / "run.dat", plan, vdd_current=-50e-9, ref_current=-2e-9)
    assert measure.main(["converter", "--data", str(path), "--log", str(CLEAN_LOG), "--frames", "2"]) == 0
    parts = power_parts(capsys.readouterr().out)
    assert parts["power_vdd_nw"] == pytest.approx(1.8 * 50, rel=1e-3)
    assert parts["power_vcm_nw"] == pytest.approx(0.9 * 2, rel=1e-3)
    assert parts["power_refp_wide_nw"] == pytest.approx(1.0 * 2, rel=1e-3)


def test_power_sign_of_returned_charge(tmp_path):
    path = write_run(tmp_path / "run.dat", [(0.1, 0, 716, 0)] * 2, vdd_current=+50e-9, ref_current=-2e-9)
    data = measure.read_wrdata(path)
    assert measure.delivered_power(data, "v(vdd)", "i(vvdd)", 0, 32 * CYCLE) == pytest.approx(-90e-9, rel=1e-3)
    powers = measure.source_powers(data, 0, 32 * CYCLE)
    assert powers["vdd"] == 0.0
    assert powers["refn_wide"] == pytest.approx(2e-9, rel=1e-3)


# DEAD OR MISTIMED CONTROL

def test_cosim_warning_fails(tmp_path):
    path = write_run(tmp_path / "run.dat", [(0.1, 0, 716, 0)] * 2)
    assert measure.main(["converter", "--data", str(path), "--log", str(CLEAN_LOG), "--frames", "2"]) == 0
    assert measure.main(["converter", "--data", str(path), "--log", str(CASES / "cosim_dead.log"),
                         "--frames", "2"]) == 1


def test_control_that_never_moved_fails(tmp_path):
    path = write_run(tmp_path / "run.dat", [(0.1, 0, 716, 0)])
    data = measure.read_wrdata(path)
    data[measure.SAMPLE_NODE][:] = 0.0
    data["v(eoc)"][:] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.converter(data, CLEAN_LOG, 1)


def test_late_end_of_conversion_fails(tmp_path):
    path = write_run(tmp_path / "run.dat", [(0.1, 0, 716, 0)])
    data = measure.read_wrdata(path)
    phase = (data["time"] / CYCLE * 2).astype(int) % 64
    started = data["time"] >= PRE * CYCLE
    data[measure.SAMPLE_NODE][:] = np.where((phase >= 2) & (phase < 37) & started, VDD, 0.0)
    with pytest.raises(measure.MeasureError, match="11.5 expected"):
        measure.converter(data, CLEAN_LOG, 1)


# AGREEMENT

AGREEMENT_PLAN = [(0.3382, 0, 858, 0), (-0.3616, 0, 141, 0), (0.0949, 1, 900, 1), (-0.0827, 1, 173, 1)]


def agreement_run(tmp_path, plan=AGREEMENT_PLAN):
    return measure.read_wrdata(write_run(tmp_path / "agreement.dat", plan))


def test_agreement_frames_hold_codes_ranges_and_inputs(tmp_path):
    found = measure.checked_frames(agreement_run(tmp_path), CLEAN_LOG, 4)
    assert [f["code"] for f in found] == [858, 141, 900, 173]
    assert [f["narrow"] for f in found] == [0, 0, 1, 1]
    assert [f["rule_narrow"] for f in found] == [0, 0, 1, 1]
    assert found[1]["vinp"] == pytest.approx(0.9 - 0.3616 / 2, abs=1e-9)
    assert found[1]["vinn"] == pytest.approx(0.9 + 0.3616 / 2, abs=1e-9)
    assert found[2]["vinp"] == pytest.approx(0.9 + 0.0949 / 2, abs=1e-9)


def test_agreement_errors_known_values():
    found = [{"code": c, "narrow": n, "rule_narrow": n} for c, n in ((858, 0), (141, 0), (900, 1), (173, 1))]
    assert measure.agreement_errors(found, [858, 142, 898, 173]) == (1, 2)
    assert measure.agreement_errors(found, [861, 140, 900, 173]) == (3, 0)
    assert measure.agreement_errors(found, [859, 144, 900, 170]) == (3, 3)


def test_agreement_wrong_range_is_a_whole_scale_error():
    found = [{"code": 858, "narrow": 0, "rule_narrow": 0}, {"code": 900, "narrow": 0, "rule_narrow": 1}]
    assert measure.agreement_errors(found, [858, 900]) == (0, 1024)


def test_agreement_errors_refuse_bad_model_codes():
    found = [{"code": 858, "narrow": 0, "rule_narrow": 0}, {"code": 900, "narrow": 1, "rule_narrow": 1}]
    for codes in ([858], [858, math.nan], [858, 1024], [-1, 900], [858.5, 900], [None, 900]):
        with pytest.raises(measure.MeasureError):
            measure.agreement_errors(found, codes)


def test_agreement_needs_both_ranges():
    found = [{"code": 858, "narrow": 0, "rule_narrow": 0}, {"code": 141, "narrow": 0, "rule_narrow": 0}]
    with pytest.raises(measure.MeasureError, match="narrow range"):
        measure.agreement_errors(found, [858, 141])


def test_agreement_dead_control_fails(tmp_path):
    data = agreement_run(tmp_path)
    with pytest.raises(measure.MeasureError, match="co-simulated control"):
        measure.checked_frames(data, CASES / "cosim_dead.log", 4)
    data[measure.SAMPLE_NODE][:] = 0.0
    data["v(eoc)"][:] = 0.0
    with pytest.raises(measure.MeasureError, match="0 frames"):
        measure.checked_frames(data, CLEAN_LOG, 4)


def test_agreement_missing_frame_or_late_eoc_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="3 frames"):
        measure.checked_frames(agreement_run(tmp_path, AGREEMENT_PLAN[:3]), CLEAN_LOG, 4)
    data = agreement_run(tmp_path)
    phase = (data["time"] / CYCLE * 2).astype(int) % 64
    started = data["time"] >= PRE * CYCLE
    data[measure.SAMPLE_NODE][:] = np.where((phase >= 2) & (phase < 37) & started, VDD, 0.0)
    with pytest.raises(measure.MeasureError, match="11.5 expected"):
        measure.checked_frames(data, CLEAN_LOG, 4)


def test_agreement_missing_or_truncated_data_fails(tmp_path):
    for path in (tmp_path / "none.dat", CASES / "truncated.dat", CASES / "garbled.dat"):
        with pytest.raises(measure.MeasureError):
            measure.read_wrdata(path)


# LOGIC DECK

def logic_run(code=694, shown=None, eoc_cycle=31, amps=-20e-9):
    """One frame of the logic deck at 64 points a cycle, cycle 0 at 4.5 cycles."""
    steps = 64
    time = np.arange(37 * steps) * CYCLE / steps
    cycle = time / CYCLE - 4.5
    def high(first, last):
        return np.where((cycle >= first) & (cycle < last), VDD, 0.0)
    data = {"time": time, "v(vlogic)": np.full_like(time, VDD), "i(vlogic)": np.full_like(time, amps),
            "v(smp)": high(1, 20), "v(smp_top)": high(1, 19.5), "v(conv)": high(21, 32),
            "v(eoc)": high(eoc_cycle, eoc_cycle + 1), "v(dout_narrow)": np.zeros_like(time)}
    data["v(clkc)"] = sum(high(c + 0.5, c + 1) for c in range(21, 31))
    data["v(cmp_src)"] = sum(high(21.5 + k, 22.5 + k) * ((code >> (9 - k)) & 1) for k in range(10))
    shown = code if shown is None else shown
    for bit in range(10):
        data[f"v(dout{bit})"] = high(31, 40) * ((shown >> bit) & 1)
    return data


def test_logic_frame_known_code_and_power():
    power, code = measure.logic_power(logic_run(code=694), VDD)
    assert code == 694
    assert power == pytest.approx(36e-9, rel=1e-3)
    assert measure.logic_power(logic_run(code=329), VDD)[1] == 329


def test_logic_frame_wrong_code_fails():
    with pytest.raises(measure.MeasureError, match="spelled 694"):
        measure.logic_power(logic_run(code=694, shown=695), VDD)


def test_logic_frame_wrong_cycle_fails():
    with pytest.raises(measure.MeasureError):
        measure.logic_power(logic_run(eoc_cycle=30), VDD)


# OFFSET

def test_offset_from_code():
    lsb = 2 * NARROW / 1024
    frame = {"code": 520, "narrow": 1, "vdiff": 0.0}
    assert measure.offset_mv(frame, NARROW) == pytest.approx(8.5 * lsb * 1e3)
    frame = {"code": 500, "narrow": 1, "vdiff": 0.0}
    assert measure.offset_mv(frame, NARROW) == pytest.approx(-11.5 * lsb * 1e3)


def test_offset_refuses_wide_frame():
    with pytest.raises(measure.MeasureError):
        measure.offset_mv({"code": 512, "narrow": 0, "vdiff": 0.0}, NARROW)


# BAD INPUT

def test_missing_file_fails(tmp_path):
    assert measure.main(["converter", "--data", str(tmp_path / "none.dat"), "--log", str(CLEAN_LOG)]) == 1


def test_garbled_file_fails():
    assert measure.main(["converter", "--data", str(CASES / "garbled.dat"), "--log", str(CLEAN_LOG)]) == 1


def test_truncated_row_fails():
    assert measure.main(["converter", "--data", str(CASES / "truncated.dat"), "--log", str(CLEAN_LOG)]) == 1


def test_level_between_rails_fails():
    with pytest.raises(measure.MeasureError):
        measure.logic_level(np.array([0.0, 1.0]), np.array([0.9, 0.9]), 0.5, VDD)


def test_missing_parameter_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD")
    path = write_run(tmp_path / "run.dat", [(0.1, 0, 716, 0)])
    assert measure.main(["converter", "--data", str(path), "--log", str(CLEAN_LOG), "--frames", "1"]) == 1
