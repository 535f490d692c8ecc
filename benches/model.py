#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import blocks, converter  # noqa: E402

def array_figures(params):
    """The drawn arrays' own figures: DNL without the comparator, parasitic and side difference."""
    dnl = converter.dnl(params, narrow=False)
    print(f"dnl_wide_systematic_lsb = {np.max(np.abs(dnl)):.5f}")
    for side, caps, top in (("p", params.cap_p, params.top_p), ("n", params.cap_n, params.top_n)):
        print(f"array_parasitic_{side}_pct = {100 * (top - caps.sum()) / caps.sum():.4f}")
    difference = np.abs(params.cap_p - params.cap_n) / params.cap_n
    print(f"side_difference_pct = {100 * np.max(difference):.5f}")


def corner(folder):
    params = blocks.corner_parameters(folder)
    array_figures(blocks.sample_parameters(folder, run=blocks.read))
    atten_p, atten_n = params.attenuation()
    print(f"unit_ff = {params.cap_p[0] * 1e15:.4f}")
    print(f"attenuation_p = {atten_p:.5f}")
    print(f"attenuation_n = {atten_n:.5f}")
    print(f"comparator_noise_uv = {params.noise * 1e6:.2f}")
    print(f"comparator_offset_uv = {params.offset * 1e6:.2f}")
    print(f"decision_error_uv = {params.decision_error * 1e6:.2f}")
    # The kickback rows read the smallest rightly decided input of the same deck.
    kickback = blocks.read(blocks.KICKBACK, folder)
    print(f"kickback_uv = {blocks.pick(kickback, 'smallest_uv', blocks.KICKBACK.name):.2f}")
    print(f"droop_signed_uv = {params.droop * 1e6:.2f}")
    for narrow, name in ((False, "wide"), (True, "narrow")):
        codes = converter.sine_codes(params, narrow)
        print(f"sndr_{name}_db = {converter.sndr_db(codes):.3f}")


def sample(folder, alone=False):
    params = blocks.sample_parameters(folder)
    dnl = converter.dnl(params, narrow=False)
    print(f"dnl_wide_lsb = {np.max(np.abs(dnl)):.5f}")
    print(f"dnl_code_wide = {int(np.argmax(np.abs(dnl))) + 1}")
    if alone:
        return
    # the sample's arrays and kT/C, no comparator term
    for narrow, name in ((False, "wide"), (True, "narrow")):
        codes = converter.sine_codes(params, narrow)
        print(f"sndr_{name}_mismatch_db = {converter.sndr_db(codes):.3f}")


def main():
    folder = Path(blocks.environment("SIGNOFF_DIR"))
    # --array: the capacitor arrays alone, in the array's own configuration
    alone = "--array" in sys.argv[1:]
    try:
        if os.environ.get("SIGNOFF_SEED"):
            sample(folder, alone)
        elif alone:
            array_figures(blocks.sample_parameters(folder))
        else:
            corner(folder)
    except converter.ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
