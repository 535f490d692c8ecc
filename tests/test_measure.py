import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import measure  # noqa: E402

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


def write_run(path, frames, vdd_current=-100e-9, ref_current=-10e-9):
    """A run of frames, each (vdiff, narrow_pin, code, narrow_out), at 64 points a cycle."""
    steps = 64
    time = np.arange(len(frames) * 32 * steps + steps) * CYCLE / steps
    cycle = (time / CYCLE).astype(int)
    columns = {"time": time}
    phase = cycle % 32
    half = (time / CYCLE * 2).astype(int) % 64
    columns[measure.SAMPLE_NODE] = np.where((half >= 2) & (half < 39), VDD, 0.0)
    columns["v(eoc)"] = np.where((phase == 31) & (cycle < len(frames) * 32), VDD, 0.0)
    frame_of = np.minimum(cycle // 32, len(frames) - 1)
    shown = np.maximum((cycle - 31) // 32, -1)
    for bit in range(10):
        columns[f"v(dout{bit})"] = np.array(
            [VDD * ((frames[k][2] >> bit) & 1) if k >= 0 else 0.0 for k in shown])
    columns["v(dout_narrow)"] = np.array([VDD * frames[k][3] if k >= 0 else 0.0 for k in shown])
    columns["v(vinp_src)"] = np.array([0.9 + frames[k][0] / 2 for k in frame_of])
    columns["v(vinn_src)"] = np.array([0.9 - frames[k][0] / 2 for k in frame_of])
    columns["v(narrow_src)"] = np.array([VDD * frames[k][1] for k in frame_of])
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
    data[measure.SAMPLE_NODE][:] = np.where((phase >= 2) & (phase < 37), VDD, 0.0)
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
    assert [f["pin_narrow"] for f in found] == [0, 0, 1, 1]
    assert found[1]["vinp"] == pytest.approx(0.9 - 0.3616 / 2, abs=1e-9)
    assert found[1]["vinn"] == pytest.approx(0.9 + 0.3616 / 2, abs=1e-9)
    assert found[2]["vinp"] == pytest.approx(0.9 + 0.0949 / 2, abs=1e-9)


def test_agreement_errors_known_values():
    found = [{"code": c, "narrow": n, "pin_narrow": n} for c, n in ((858, 0), (141, 0), (900, 1), (173, 1))]
    assert measure.agreement_errors(found, [858, 142, 898, 173]) == (1, 2)
    assert measure.agreement_errors(found, [861, 140, 900, 173]) == (3, 0)
    assert measure.agreement_errors(found, [859, 144, 900, 170]) == (3, 3)


def test_agreement_wrong_range_is_a_whole_scale_error():
    found = [{"code": 858, "narrow": 0, "pin_narrow": 0}, {"code": 900, "narrow": 0, "pin_narrow": 1}]
    assert measure.agreement_errors(found, [858, 900]) == (0, 1024)


def test_agreement_errors_refuse_bad_model_codes():
    found = [{"code": 858, "narrow": 0, "pin_narrow": 0}, {"code": 900, "narrow": 1, "pin_narrow": 1}]
    for codes in ([858], [858, math.nan], [858, 1024], [-1, 900], [858.5, 900], [None, 900]):
        with pytest.raises(measure.MeasureError):
            measure.agreement_errors(found, codes)


def test_agreement_needs_both_ranges():
    found = [{"code": 858, "narrow": 0, "pin_narrow": 0}, {"code": 141, "narrow": 0, "pin_narrow": 0}]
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
    data[measure.SAMPLE_NODE][:] = np.where((phase >= 2) & (phase < 37), VDD, 0.0)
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
