#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

STAGE = Path("sky130hd/sar_logic/base")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold", "clkc gate setup", "clkc gate hold")
DERATES = ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")

SECTION = re.compile(r"^=+\n(.+)\n-+$", re.M)
TITLE = re.compile(r"^(?P<check>.+), corner (?P<corner>\S+)$")
SLACK = re.compile(r"^\s*(?P<value>-?\d+(?:\.\d+)?)\s+slack \((?P<state>MET|VIOLATED)\)\s*$", re.M)
PATH_CORNER = re.compile(r"^Corner: (\S+)\s*$", re.M)
ROUTE_COUNT = re.compile(r"Number of violations = (\d+)\.")
ROUTE_MARKER = re.compile(r"^\s*violation type:", re.M)


class FlowError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such report")
    return path.read_text(errors="replace")


def corner_slacks(path):
    """Worst slack of each check at each corner, from the corner report of the flow's final step."""
    text = read(path)
    heads = list(SECTION.finditer(text))
    if not heads:
        raise FlowError(f"{path}: no sections")
    slacks = {}
    for index, head in enumerate(heads):
        title = TITLE.match(head.group(1).strip())
        if not title or title["check"] not in CHECKS or title["corner"] not in CORNERS:
            raise FlowError(f"{path}: unknown section '{head.group(1).strip()}'")
        key = (title["check"], title["corner"])
        if key in slacks:
            raise FlowError(f"{path}: section '{head.group(1).strip()}' appears twice")
        end = heads[index + 1].start() if index + 1 < len(heads) else len(text)
        body = text[head.end():end]
        found = list(SLACK.finditer(body))
        if not found:
            raise FlowError(f"{path}: no path in section '{head.group(1).strip()}'")
        corners = set(PATH_CORNER.findall(body))
        if corners != {title["corner"]}:
            raise FlowError(f"{path}: section '{head.group(1).strip()}' times corners {sorted(corners)}")
        values = []
        for slack in found:
            value = float(slack["value"])
            if (value < 0) != (slack["state"] == "VIOLATED"):
                raise FlowError(f"{path}: slack {slack['value']} marked {slack['state']}")
            values.append(value)
        slacks[key] = min(values)
    missing = [f"{check}, corner {corner}" for check in CHECKS for corner in CORNERS if (check, corner) not in slacks]
    if missing:
        raise FlowError(f"{path}: missing sections {missing}")
    return slacks


def worst(slacks, check):
    return min(slacks[(check, corner)] for corner in CORNERS)


def check_derates(path):
    """The final constraints must hold the 5% early and late derates."""
    text = read(path)
    for line in DERATES:
        if not re.search(rf"^{re.escape(line)}\s*$", text, re.M):
            raise FlowError(f"{path}: no '{line}'")


def route_violations(log_path, drc_path):
    """Violations after detailed routing: the router's last count, matched against its DRC report."""
    counts = ROUTE_COUNT.findall(read(log_path))
    if not counts:
        raise FlowError(f"{log_path}: no count of violations")
    markers = len(ROUTE_MARKER.findall(read(drc_path)))
    if int(counts[-1]) != markers:
        raise FlowError(f"{log_path} counts {counts[-1]} violations, {drc_path} lists {markers}")
    return markers


def figures(work):
    work = Path(work)
    reports = work / "reports" / STAGE
    check_derates(work / "results" / STAGE / "6_final.sdc")
    slacks = corner_slacks(reports / "6_corners.rpt")
    return {
        "setup_slack_ns": worst(slacks, "setup"),
        "hold_slack_ns": worst(slacks, "hold"),
        "route_violations": route_violations(work / "logs" / STAGE / "5_2_route.log", reports / "5_route_drc.rpt"),
        "gating_setup_slack_ns": worst(slacks, "clkc gate setup"),
        "gating_hold_slack_ns": worst(slacks, "clkc gate hold"),
    }


def main():
    parser = argparse.ArgumentParser(description="Print the slacks and routing violations of the logic's flow.")
    parser.add_argument("--work", default="build/flow", help="the flow's work folder")
    args = parser.parse_args()
    try:
        found = figures(args.work)
    except FlowError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
