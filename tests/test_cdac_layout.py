import importlib.util
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build/extracted/cdac.spice"

sys.path.insert(0, str(ROOT / "layout"))
spec = importlib.util.spec_from_file_location("cdac_layout", ROOT / "layout/cdac.py")
cdac = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cdac)


# PLACEMENT
def test_every_bit_holds_its_weight():
    grid = cdac.placement()
    counts = Counter(net for row in grid for net in row)
    assert counts == {net: 1 if net == "d" else 2 ** int(net) for net in cdac.NETS}


def test_common_centroid():
    offsets = {net: (dr, dc) for net, dr, dc in cdac.check(cdac.placement())}
    for net, (dr, dc) in offsets.items():
        if net in ("0", "d"):
            # the LSB and the dummy unit share the central 2 x 2 with bit 1
            assert abs(dr) == abs(dc) == 0.5
        else:
            assert dr == pytest.approx(0) and dc == pytest.approx(0)


def test_bands_hold_every_row():
    grid = cdac.placement()
    assert max(len(set(row)) for row in grid) <= cdac.SLOTS


# EXTRACTED ARRAY
# LVS merges parallel units and compares each net's MIM area, so it would pass
# one large plate in place of 512 units. Each unit must be its own device to
# draw its own mismatch.
@pytest.fixture(scope="module")
def units():
    subprocess.run(["make", "-s", "layout"], cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    subprocess.run(["signoff", "extract", "signoff/cdac.toml", "cdac"], cwd=ROOT, check=True,
                   stdout=subprocess.DEVNULL)
    found = []
    for line in EXTRACTED.read_text().splitlines():
        if "cap_mim_m3_1" not in line:
            continue
        match = re.match(r"^X\S+\s+(\S+)\s+(\S+)\s+\S*cap_mim_m3_1\s+(.*)$", line)
        assert match, line
        sizes = dict(re.findall(r"(\w+)=([\d.]+)", match[3]))
        found.append((match[1], match[2], float(sizes["w"]), float(sizes["l"])))
    return found


def test_each_unit_is_a_3um_device(units):
    assert all(w == 3.0 and l == 3.0 for _, _, w, l in units)


def test_bit_k_holds_its_units(units):
    counts = Counter((top, bottom) for top, bottom, _, _ in units)
    for bit in range(10):
        assert counts[("top", f"b{bit}")] == 2 ** bit
    assert counts[("top", "bd")] == 1
    assert counts[("vss", "vss")] == 4 * (cdac.N + 1)
    assert sum(counts.values()) == 2 ** 10 + 4 * (cdac.N + 1)
