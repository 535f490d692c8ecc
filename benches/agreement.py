#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import blocks, converter, measure  # noqa: E402

DECK = ROOT / "benches/agreement.sp"
FRAMES = 4
RANGES = [0, 0, 1, 1]


def simulate(folder):
    """Runs the deck under the corner's header and netlist and returns its log."""
    (folder / "agreement.dat").unlink(missing_ok=True)
    return blocks.run_deck(DECK, folder)


def model_codes(folder, found):
    """Model codes of the held inputs, one call a range, with the corner's block parameters."""
    params = blocks.corner_parameters(folder)
    codes = [None] * len(found)
    for narrow in (0, 1):
        index = [k for k, frame in enumerate(found) if frame["rule_narrow"] == narrow]
        vinp = np.array([found[k]["vinp"] for k in index])
        vinn = np.array([found[k]["vinn"] for k in index])
        result = np.asarray(converter.convert(params, vinp, vinn, bool(narrow)))
        if result.shape != vinp.shape:
            raise measure.MeasureError(f"the model gave {result.shape} codes for {vinp.shape} inputs")
        for k, code in zip(index, result):
            codes[k] = code
    return codes


def main():
    try:
        folder = Path(blocks.environment("SIGNOFF_DIR"))
        log = simulate(folder)
        found = measure.checked_frames(measure.read_wrdata(folder / "agreement.dat"), log, FRAMES)
        for index, frame in enumerate(found):
            print(f"frame {index}: vinp {frame['vinp']:.6f} V, vinn {frame['vinn']:.6f} V, "
                  f"narrow {frame['narrow']}, code {frame['code']}")
        ranges = [frame["rule_narrow"] for frame in found]
        if ranges != RANGES:
            raise measure.MeasureError(f"ranges that the pins set were {ranges}, {RANGES} expected")

        codes = model_codes(folder, found)
        wide, narrow = measure.agreement_errors(found, codes)
    except (measure.MeasureError, converter.ModelError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1

    print(f"error_wide_lsb = {wide}")
    print(f"error_narrow_lsb = {narrow}")
    for index, (frame, code) in enumerate(zip(found, codes)):
        print(f"code_tr_{index} = {frame['code']}")
        print(f"code_model_{index} = {int(code)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
