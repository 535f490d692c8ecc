import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import flow_figures  # noqa: E402

# flow_corners.rpt, flow_final.sdc and flow_route.log are reports of a run of
# `make flow`, the route log without its lines that name folders.
CASES = Path(__file__).resolve().parent / "cases"
RULE = "=" * 74
DASHES = "-" * 74


def path_text(corner, slack):
    state = "VIOLATED" if slack < 0 else "MET"
    return (f"Startpoint: a (rising edge-triggered flip-flop clocked by clk)\n"
            f"Endpoint: b (rising edge-triggered flip-flop clocked by clk)\n"
            f"Path Group: clk\nPath Type: max\nCorner: {corner}\n\n"
            f"   Delay     Time   Description\n{'-' * 59}\n"
            f"{'-' * 59}\n{slack:>17.3f}   slack ({state})\n\n\n")


def report_text(slacks):
    """A corner report with the given slacks, {(check, corner): [slack, ...]}."""
    text = ""
    for (check, corner), values in slacks.items():
        text += f"\n{RULE}\n{check}, corner {corner}\n{DASHES}\n"
        text += "".join(path_text(corner, value) for value in values)
    return text


def full(**changes):
    slacks = {(check, corner): [100.0] for check in flow_figures.CHECKS for corner in flow_figures.CORNERS}
    slacks.update(changes.get("slacks", {}))
    return slacks


def write(tmp_path, text, name="corners.rpt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def work_folder(tmp_path, corners=CASES / "flow_corners.rpt", sdc=CASES / "flow_final.sdc",
                log=CASES / "flow_route.log", drc=CASES / "flow_route_drc.rpt"):
    stage = flow_figures.STAGE
    for folder, source, name in (("reports", corners, "6_corners.rpt"), ("results", sdc, "6_final.sdc"),
                                 ("logs", log, "5_2_route.log"), ("reports", drc, "5_route_drc.rpt")):
        target = tmp_path / folder / stage
        target.mkdir(parents=True, exist_ok=True)
        if source is not None:
            shutil.copy(source, target / name)
    return tmp_path


# KNOWN REPORTS

def test_known_report_gives_its_slacks():
    slacks = flow_figures.corner_slacks(CASES / "flow_corners.rpt")
    assert slacks[("setup", "slow")] == 8255.860
    assert slacks[("setup", "fast")] == 8257.759
    assert slacks[("hold", "slow")] == 0.499
    assert slacks[("hold", "fast")] == 0.194
    assert slacks[("clkc gate setup", "slow")] == 15256.819
    assert slacks[("clkc gate hold", "slow")] == 1.613
    assert slacks[("clkc gate hold", "fast")] == 0.559


def test_known_work_folder_gives_its_figures(tmp_path):
    found = flow_figures.figures(work_folder(tmp_path))
    assert found == {"setup_slack_ns": 8255.860, "hold_slack_ns": 0.194, "route_violations": 0,
                     "gating_setup_slack_ns": 15256.819, "gating_hold_slack_ns": 0.559}


def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["flow_figures.py", "--work", str(work_folder(tmp_path))])
    assert flow_figures.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["setup_slack_ns = 8255.860", "hold_slack_ns = 0.194", "route_violations = 0",
                     "gating_setup_slack_ns = 15256.819", "gating_hold_slack_ns = 0.559"]


# WORST OF TWO

@pytest.mark.parametrize("slow, fast", [(5.0, 3.0), (3.0, 5.0)])
@pytest.mark.parametrize("check", flow_figures.CHECKS)
def test_worst_corner_in_either_order(tmp_path, check, slow, fast):
    slacks = flow_figures.corner_slacks(write(tmp_path, report_text(
        full(slacks={(check, "slow"): [slow], (check, "fast"): [fast]}))))
    assert flow_figures.worst(slacks, check) == 3.0


@pytest.mark.parametrize("values", [[7.25, -0.5], [-0.5, 7.25]])
def test_worst_path_of_a_section_in_either_order(tmp_path, values):
    slacks = flow_figures.corner_slacks(write(tmp_path, report_text(full(slacks={("hold", "fast"): values}))))
    assert slacks[("hold", "fast")] == -0.5
    assert flow_figures.worst(slacks, "hold") == -0.5


def test_corner_order_in_the_file_does_not_matter(tmp_path):
    slacks = full(slacks={("setup", "fast"): [2.0]})
    reordered = dict(reversed(list(slacks.items())))
    assert flow_figures.corner_slacks(write(tmp_path, report_text(reordered)))[("setup", "fast")] == 2.0


# MISSING OR GARBLED

def test_missing_report_fails(tmp_path):
    with pytest.raises(flow_figures.FlowError, match="no such report"):
        flow_figures.corner_slacks(tmp_path / "absent.rpt")


def test_truncated_report_fails(tmp_path):
    text = (CASES / "flow_corners.rpt").read_text()
    with pytest.raises(flow_figures.FlowError, match="missing sections"):
        flow_figures.corner_slacks(write(tmp_path, text[: len(text) // 2]))


def test_section_without_a_path_fails(tmp_path):
    text = report_text(full()).replace(path_text("fast", 100.0), "No paths found.\n", 1)
    with pytest.raises(flow_figures.FlowError, match="no path"):
        flow_figures.corner_slacks(write(tmp_path, text))


def test_garbled_slack_fails(tmp_path):
    text = report_text(full()).replace("100.000   slack (MET)", "1O0.000   slack (MET)")
    with pytest.raises(flow_figures.FlowError, match="no path"):
        flow_figures.corner_slacks(write(tmp_path, text))


def test_slack_against_its_state_fails(tmp_path):
    text = report_text(full(slacks={("setup", "slow"): [-1.0]})).replace("slack (VIOLATED)", "slack (MET)")
    with pytest.raises(flow_figures.FlowError, match="marked MET"):
        flow_figures.corner_slacks(write(tmp_path, text))


def test_path_of_another_corner_fails(tmp_path):
    text = report_text(full()).replace("Corner: fast", "Corner: slow", 1)
    with pytest.raises(flow_figures.FlowError, match="times corners"):
        flow_figures.corner_slacks(write(tmp_path, text))


def test_unknown_and_repeated_sections_fail(tmp_path):
    unknown = report_text(full()).replace("hold, corner fast", "hold, corner typical")
    with pytest.raises(flow_figures.FlowError, match="unknown section"):
        flow_figures.corner_slacks(write(tmp_path, unknown))
    repeated = report_text(full()) + report_text({("setup", "slow"): [1.0]})
    with pytest.raises(flow_figures.FlowError, match="twice"):
        flow_figures.corner_slacks(write(tmp_path, repeated))


def test_constraints_without_the_derates_fail(tmp_path):
    text = (CASES / "flow_final.sdc").read_text()
    assert "set_timing_derate -late 1.0500" in text
    sdc = write(tmp_path, text.replace("set_timing_derate -late 1.0500", "set_timing_derate -late 1.0000"),
                "final.sdc")
    with pytest.raises(flow_figures.FlowError, match="-late 1.0500"):
        flow_figures.check_derates(sdc)
    with pytest.raises(flow_figures.FlowError, match="no such report"):
        flow_figures.check_derates(tmp_path / "absent.sdc")


def test_missing_file_of_the_work_folder_fails(tmp_path, monkeypatch, capsys):
    work = work_folder(tmp_path, sdc=None)
    monkeypatch.setattr(sys, "argv", ["flow_figures.py", "--work", str(work)])
    assert flow_figures.main() == 1
    assert "6_final.sdc: no such report" in capsys.readouterr().err


# ROUTING

def test_clean_route_takes_the_last_count():
    assert flow_figures.route_violations(CASES / "flow_route.log", CASES / "flow_route_drc.rpt") == 0


def test_route_with_violations_counts_them(tmp_path):
    log = write(tmp_path, "[INFO DRT-0199]   Number of violations = 5.\n"
                          "[INFO DRT-0199]   Number of violations = 2.\n", "route.log")
    drc = write(tmp_path, "violation type: Short\n\tsrcs: net:a net:b\n"
                          "violation type: Metal Spacing\n\tsrcs: net:c\n", "drc.rpt")
    assert flow_figures.route_violations(log, drc) == 2


def test_route_count_against_its_report_fails(tmp_path):
    log = write(tmp_path, "[INFO DRT-0199]   Number of violations = 1.\n", "route.log")
    with pytest.raises(flow_figures.FlowError, match="lists 0"):
        flow_figures.route_violations(log, CASES / "flow_route_drc.rpt")


def test_route_log_without_a_count_or_report_fails(tmp_path):
    log = write(tmp_path, "[INFO DRT-0198] Complete detail routing.\n", "route.log")
    with pytest.raises(flow_figures.FlowError, match="no count"):
        flow_figures.route_violations(log, CASES / "flow_route_drc.rpt")
    with pytest.raises(flow_figures.FlowError, match="no such report"):
        flow_figures.route_violations(CASES / "flow_route.log", tmp_path / "absent.rpt")
