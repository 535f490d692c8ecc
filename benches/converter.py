#!/usr/bin/env python3
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import blocks, converter, measure  # noqa: E402

FRAMES = 7


def start(deck, folder):
    """Starts a bench deck under the corner's header and netlist, one ngspice thread."""
    run = blocks.write_deck(deck, folder)
    log = run.with_suffix(".log")
    process = subprocess.Popen(["ngspice", "-b", "-o", log.name, run.name], cwd=folder, stdout=subprocess.DEVNULL)
    return deck, process, log


def finish(run):
    """Waits for a deck started by start() and returns its log."""
    deck, process, log = run
    code = process.wait()
    if code != 0:
        raise measure.MeasureError(f"ngspice failed on {deck.name} (exit {code}), see {log}")
    return log


def main():
    # The logic's energy is not simulated in the co-simulated deck, so the
    # power row adds one frame of the logic on kit cells, at tt only. It runs
    # beside the co-simulated deck, each in one thread.
    runs = []
    try:
        folder = Path(blocks.environment("SIGNOFF_DIR"))
        typical = blocks.environment("SIGNOFF_CORNER") == "tt"
        runs.append(start(ROOT / "benches/converter.sp", folder))
        if typical:
            runs.append(start(ROOT / "benches/logic_power.sp", folder))
        logs = [finish(run) for run in runs]
        error, powers = measure.converter(measure.read_wrdata(folder / "converter.dat"), logs[0], FRAMES)
        measure.print_converter(error, powers)
        if typical:
            logic, _ = measure.logic_power(measure.read_wrdata(folder / "logic_power.dat"),
                                           measure.parameter("vdd"))
            print(f"power_logic_nw = {logic * 1e9:.2f}")
            print(f"power_nw = {(sum(powers.values()) + logic) * 1e9:.2f}")
    except (measure.MeasureError, converter.ModelError) as error:
        print(f"converter: {error}", file=sys.stderr)
        return 1
    finally:
        for _, process, _ in runs:
            if process.poll() is None:
                process.kill()
                process.wait()
    return 0


if __name__ == "__main__":
    sys.exit(main())
