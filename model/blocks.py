import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from . import converter

ROOT = Path(__file__).resolve().parents[1]
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

# Block decks of the model. The comparator decks clock the extracted
# comparator through a kit buf_2, the droop frame and the attenuation deck hold
# the front end, and the capacitor deck holds both arrays alone.
CAPS = ROOT / "benches/cdac_caps.sp"
ATTENUATION = ROOT / "benches/attenuation.sp"
COMPARATOR = ROOT / "benches/comparator_noise.sp"
KICKBACK = ROOT / "benches/kickback.sp"
DROOP = ROOT / "benches/droop_frame.sp"

SIDES = "pn"
BIT_NAMES = [str(bit) for bit in range(converter.BITS)] + ["d"]
KICKBACK_CASES = ["error_4k_8k_pos_uv", "error_4k_8k_neg_uv", "error_8k_4k_pos_uv", "error_8k_4k_neg_uv"]

_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
_FAULT = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|^\s*error:|simulation\(s\) aborted|Timestep too small|"
                    r"no such command|Unable to open|^Undefined parameter|Too (few|many) parameters")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise converter.ModelError(f"{name} is not set")
    return value


def parameter(name, values=None):
    """A corner value of the run, or of values when given (a header read back)."""
    if values is not None:
        if name not in values:
            raise converter.ModelError(f"the header holds no {name}")
        return values[name]
    text = environment(f"SIGNOFF_{name.upper()}")
    try:
        return float(text)
    except ValueError:
        raise converter.ModelError(f"SIGNOFF_{name.upper()} is not a number: {text!r}") from None


# RUNNING
def write_deck(deck, folder):
    """Writes a bench deck into the run folder under the run's header and netlist, and returns its path."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    lines = deck.read_text().replace("$ROOT", str(ROOT)).splitlines()
    lines[1:1] = [f".include {environment('SIGNOFF_HEADER')}", f".include {environment('SIGNOFF_NETLIST')}"]
    run = folder / deck.name
    run.write_text("\n".join(lines) + "\n")
    return run


def run_deck(deck, folder):
    """Runs a bench deck in the run folder, one ngspice thread, and returns its log."""
    run = write_deck(deck, folder)
    log = run.with_suffix(".log")
    code = subprocess.run(["ngspice", "-b", "-o", log.name, run.name], cwd=run.parent,
                          stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT).returncode
    if code != 0:
        raise converter.ModelError(f"ngspice failed on {deck.name} (exit {code}), see {log}")
    return log


def simulate(deck, folder):
    """Runs one block deck and returns the figures that it printed."""
    log = run_deck(deck, folder)
    return figures(log.read_text(errors="replace"), f"{log}")


def read(deck, folder):
    """Figures of a block deck that an earlier model run left in folder."""
    log = Path(folder) / deck.with_suffix(".log").name
    if not log.is_file():
        raise converter.ModelError(f"{log}: no such log")
    return figures(log.read_text(errors="replace"), f"{log}")


def header_values(folder, name="header.spice"):
    """Temperature and numeric parameters of the header that an earlier run left in folder.

    A deck bench's run.sp holds the header at its head, so the first value of
    a name is taken and the deck's own expressions are passed over.
    """
    path = Path(folder) / name
    if not path.is_file():
        raise converter.ModelError(f"{path}: no such header")
    values = {}
    for line in path.read_text().splitlines():
        if match := re.match(r"^\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line):
            values.setdefault(match[1].lower(), float(match[2]))
        elif match := re.match(r"^\.temp\s+([-+0-9.eE]+)\s*$", line):
            values.setdefault("temp", float(match[1]))
    return values


def figures(text, where="log"):
    """Every 'name = number' line of a log. A line that names a figure with no number fails."""
    for line in text.splitlines():
        if _FAULT.search(line):
            raise converter.ModelError(f"{where}: {line.strip()[:200]}")
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            continue
        if not math.isfinite(value):
            raise converter.ModelError(f"{where}: {match[1]} is {match[2]}")
        found[match[1]] = value
    return found


def pick(found, name, where):
    if name not in found:
        raise converter.ModelError(f"{where} printed no {name}")
    return found[name]


# PARAMETERS
def arrays(found):
    """Bit capacitances of both sides, bits 0 to 9 then the dummy, and each array's own top-plate capacitance."""
    caps = {side: np.array([pick(found, f"c_{side}{bit}", CAPS.name) for bit in BIT_NAMES]) for side in SIDES}
    tops = {side: pick(found, f"c_{side}top", CAPS.name) for side in SIDES}
    return caps, tops


def decision_error(found):
    """Largest trip-point shift of the kickback deck's unequal cases, either sign."""
    return max(abs(pick(found, name, KICKBACK.name)) for name in KICKBACK_CASES) * 1e-6


def references(values=None):
    return {"wide": (parameter("vrefp_wide", values), parameter("vrefn_wide", values)),
            "narrow": (parameter("vrefp_narrow", values), parameter("vrefn_narrow", values))}


def sample_parameters(folder, run=simulate, values=None):
    """A mismatch sample: both arrays under the sample's draw, nothing else.

    The top plates carry the arrays' own wiring only. The rest of the
    parasitic scales both sides alike and moves no code edge.
    """
    caps, tops = arrays(run(CAPS, folder))
    return converter.Parameters(caps["p"], caps["n"], tops["p"], tops["n"], parameter("vcm", values),
                                references(values), parameter("temp", values) + 273.15)


def corner_parameters(folder, run=simulate, values=None):
    """Every parameter at the run's corner, each from its own block simulation.

    run and values may instead read back the logs and header of an earlier run.
    """
    caps, _ = arrays(run(CAPS, folder))

    # The swing of a top plate per volt on its bottom plates is the share of
    # its whole capacitance that the bits (without the dummy) hold.
    swing = run(ATTENUATION, folder)
    top = {side: (caps[side].sum() - caps[side][-1]) / pick(swing, f"swing_{side}", ATTENUATION.name)
           for side in SIDES}

    comparator = run(COMPARATOR, folder)
    kickback = run(KICKBACK, folder)
    droop = run(DROOP, folder)

    return converter.Parameters(
        caps["p"], caps["n"], top["p"], top["n"], parameter("vcm", values), references(values),
        parameter("temp", values) + 273.15,
        noise=pick(comparator, "noise_uv", COMPARATOR.name) * 1e-6,
        offset=pick(comparator, "offset_mv", COMPARATOR.name) * 1e-3,
        decision_error=decision_error(kickback),
        droop=pick(droop, "droop_signed_uv", DROOP.name) * 1e-6,
    )
