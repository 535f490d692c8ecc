import sys

import gdstk

from shapes import CAPM, LIB, M1, M2, M3, M4, VIA1, VIA2, VIA3, box, label, new_cell, snap, square

# GRID
# 32 x 32 units in a ring of edge dummies. The x pitch is the closest that
# keeps capm of different bottom nets 1.48 um apart. The y pitch holds the bus
# band under each row, and the tongue above it stays 1.34 um from the next
# row's capm.
N = 32
UNIT = 3.0
PX = 4.48
PY = 7.4
ENC = 0.14             # met3 around capm

# BAND
# Bus slot s runs at y = SLOT0 - s * SLOT below its row's capm, in met1
# under a met2 vss strip. Each unit's tongue reaches down over its hole in
# the strip, where a via stack lands on its bit's bus. Magic gives a met4
# edge's fringe to the nearest met1 on its side, so a vss guard in met1 runs
# above and below the buses: without them the outer buses of each band took
# 35 to 110 aF a row from the straps.
SLOTS = 6
SLOT0 = -0.63
SLOT = 0.40
BUS_W = 0.26
GUARDS = (SLOT0 + SLOT, SLOT0 - SLOTS * SLOT)
ISLAND = 0.37
HOLE = ISLAND + 2 * 0.14
TONGUE_W = 0.9
TONGUE_END = -(-SLOT0 + (SLOTS - 1) * SLOT + HOLE / 2 + 0.1)
STRIP = (SLOT0 - (SLOTS - 1) * SLOT - BUS_W / 2 - 0.1, -0.14)

# TOP PLATE
# A met4 strap along each row over the capm centres, across both dummy
# columns, to one spine beyond the right dummy column. No bus reaches that
# side, and a spine beside column 0 added 0.14 fF to each unit there.
STRAP = (0.9, 2.1)
SPINE_W = 0.6

# COLLECTOR
# The rows' buses leave the array to the left, under a vss rail, and join one
# met2 trunk a net.
RAIL_W = 1.0
TRUNK_W = 0.3
TRUNK_PITCH = 0.7
NETS = ["9", "8", "7", "6", "5", "4", "3", "2", "1", "0", "d"]
UNITS = {net: 1 if net == "d" else 2 ** int(net) for net in NETS}

top = new_cell("cdac")


# PLACEMENT
# Rows r and 31 - r hold the same pattern, and each pattern is mirrored about
# the middle column, so every bit from 2 up has its centroid at the array's
# centre. Rows with r % 4 in (1, 2) hold bits 9 and 8, the others bit 9 and
# the smaller bits. Bits 1, 0 and the dummy unit fill the central 2 x 2.
SMALL = {15: None, 12: ("2", 6), 11: ("3", 5), 4: ("3", 2),
         8: ("4", 4), 7: ("4", 3), 3: ("4", 1), 0: ("4", 6)}
MIDDLE = [["1", "0"], ["d", "1"]]


def placement():
    grid = [[None] * N for _ in range(N)]
    for r in range(N):
        j = min(r, N - 1 - r)
        for c in range(N):
            q4 = c % 4
            if r % 4 in (1, 2):
                nine = q4 in (0, 3) if (j // 4) % 2 == 0 else q4 in (1, 2)
                grid[r][c] = "9" if nine else "8"
                continue
            if q4 in (1, 2):
                grid[r][c] = "9"
                continue
            p = (c // 4) * 2 + (0 if q4 == 0 else 1)
            q = min(p, 15 - p)
            if SMALL[j] is None:
                q_small, small = 7, None
            else:
                small, q_small = SMALL[j]
            if q == q_small:
                grid[r][c] = small if small else MIDDLE[r - 15][c - 15]
                continue
            rest = [k for k in range(8) if k != q_small]
            grid[r][c] = ["7", "6", "7", "5", "7", "6", "7"][rest.index(q)]
    return grid


def check(grid):
    """each bit's units against its weight, and each bit's centroid offset"""
    for net in NETS:
        cells = [(r, c) for r in range(N) for c in range(N) if grid[r][c] == net]
        if len(cells) != UNITS[net]:
            raise SystemExit(f"bit {net}: {len(cells)} units, not {UNITS[net]}")
        if cells:
            yield net, sum(r for r, _ in cells) / len(cells) - (N - 1) / 2, sum(c for _, c in cells) / len(cells) - (N - 1) / 2


# UNITS
def origin(r, c):
    """capm's lower left corner of the unit in row r and column c, dummies at -1 and N"""
    return (c + 1) * PX, (r + 1) * PY


def unit(x, y):
    box(CAPM, x, y, x + UNIT, y + UNIT)
    box(M3, x - ENC, y - ENC, x + UNIT + ENC, y + UNIT + ENC)
    box(M3, x + UNIT / 2 - TONGUE_W / 2, y + TONGUE_END, x + UNIT / 2 + TONGUE_W / 2, y)


def active(x, y, slot):
    """a unit of a bit: two contacts under the strap, a via stack onto its bus"""
    unit(x, y)
    for dx in (0.9, 2.1):
        square(VIA3, x + dx, y + (STRAP[0] + STRAP[1]) / 2, 0.2)
    yb = y + SLOT0 - slot * SLOT
    square(M2, x + UNIT / 2, yb, ISLAND)
    square(VIA2, x + UNIT / 2, yb, 0.2)
    square(VIA1, x + UNIT / 2, yb, 0.15)


def dummy(x, y):
    """an edge dummy of the top or bottom row, both plates tied to the band's vss strip"""
    unit(x, y)
    square(VIA3, x + UNIT / 2, y + 1.5, 0.2)
    box(M4, x + 1.05, y + STRAP[0], x + 1.95, y + STRAP[1])
    box(M4, x + 1.3, y - 0.75, x + 1.7, y + STRAP[0])
    square(VIA3, x + UNIT / 2, y - 0.55, 0.2)
    square(VIA2, x + UNIT / 2, y - 1.6, 0.2)


def dummy_column(x, y0, y1):
    """a side column of edge dummies on one vss met3 plate, under the straps

    Each top plate reaches the met3 above its capm through a met4 patch clear
    of the strap.
    """
    box(M3, x - ENC, y0, x + UNIT + ENC, y1)
    for r in range(-1, N + 1):
        _, y = origin(r, 0)
        box(CAPM, x, y, x + UNIT, y + UNIT)
        square(VIA3, x + UNIT / 2, y + 2.6, 0.2)
        box(M4, x + 1.05, y + 2.4, x + 1.95, y + 3.665)
        square(VIA3, x + UNIT / 2, y + 3.5, 0.2)
        square(VIA2, x + UNIT / 2, y - 1.6, 0.2)


def main():
    grid = placement()
    centroids = list(check(grid))

    x_left = origin(0, -1)[0] - ENC
    x_right = origin(0, N)[0] + UNIT + ENC
    rail_l = (x_left - 0.5 - RAIL_W, x_left - 0.5)
    rail_r = (x_right + 0.5, x_right + 0.5 + RAIL_W)
    trunk_x = {net: rail_l[0] - 0.5 - TRUNK_W / 2 - i * TRUNK_PITCH for i, net in enumerate(NETS)}
    y_bottom = origin(-1, 0)[1] + GUARDS[1] - 1.0
    y_top = origin(N, 0)[1] + 3.9

    # UNITS AND BANDS
    for r in range(-1, N + 1):
        _, y = origin(r, 0)
        nets = sorted({grid[r][c] for c in range(N)}, key=NETS.index) if 0 <= r < N else []
        if len(nets) > SLOTS:
            raise SystemExit(f"row {r}: {len(nets)} nets, the band holds {SLOTS}")
        holes = []
        last = {}
        for c in range(N):
            x, _ = origin(r, c)
            if 0 <= r < N:
                slot = nets.index(grid[r][c])
                active(x, y, slot)
                holes.append((x + UNIT / 2, y + SLOT0 - slot * SLOT))
                last[grid[r][c]] = x + UNIT / 2
            else:
                dummy(x, y)
        strip = gdstk.rectangle((snap(rail_l[0]), snap(y + STRIP[0])), (snap(rail_r[1]), snap(y + STRIP[1])))
        cuts = [gdstk.rectangle((snap(hx - HOLE / 2), snap(hy - HOLE / 2)), (snap(hx + HOLE / 2), snap(hy + HOLE / 2)))
                for hx, hy in holes]
        for shape in gdstk.boolean(strip, cuts, "not", layer=M2[0], datatype=M2[1]) if cuts else [strip]:
            shape.layer, shape.datatype = M2
            top.add(shape)
        for yg in GUARDS:
            box(M1, rail_l[0], y + yg - BUS_W / 2, rail_r[1], y + yg + BUS_W / 2)
            for xv in ((rail_l[0] + rail_l[1]) / 2, (rail_r[0] + rail_r[1]) / 2):
                square(VIA1, xv, y + yg, 0.15)
        for slot, net in enumerate(nets):
            yb = y + SLOT0 - slot * SLOT
            box(M1, trunk_x[net] - 0.2, yb - BUS_W / 2, last[net] + 0.2, yb + BUS_W / 2)
            square(VIA1, trunk_x[net], yb, 0.15)
    y_low = origin(-1, 0)[1] + TONGUE_END
    for c in (-1, N):
        dummy_column(origin(0, c)[0], y_low, origin(N, 0)[1] + 3.9)

    # The guards' fringe stop on the right, between column 31 and the
    # dummy column, where no bus reaches.
    x_bar = origin(0, N)[0] - (PX - UNIT) / 2
    box(M1, x_bar - 0.15, origin(-1, 0)[1] + GUARDS[1] - BUS_W / 2, x_bar + 0.15, origin(N, 0)[1] + GUARDS[0] + BUS_W / 2)

    # TOP PLATE
    strap_l = origin(0, -1)[0] - (PX - UNIT) / 2
    spine = origin(0, N)[0] + UNIT + (PX - UNIT) / 2
    for r in range(N):
        _, y = origin(r, 0)
        box(M4, strap_l, y + STRAP[0], spine, y + STRAP[1])
    y_first = origin(0, 0)[1] + STRAP[0]
    box(M4, spine - SPINE_W / 2, y_first, spine + SPINE_W / 2, y_top + 1.0)
    label(M4, spine, y_top + 0.7, "top", port=True)

    # VSS RAILS AND TRUNKS
    for x0, x1 in (rail_l, rail_r):
        box(M2, x0, y_bottom, x1, y_top)
    label(M2, (rail_l[0] + rail_l[1]) / 2, y_bottom + 0.5, "vss", port=True)
    for net, x in trunk_x.items():
        box(M2, x - TRUNK_W / 2, y_bottom, x + TRUNK_W / 2, y_top)
        label(M2, x, y_bottom + 0.3, "bd" if net == "d" else f"b{net}", port=True)

    # MAP
    print("placement, row 31 at the top, edge dummies x")
    ring = "x" * (N + 2)
    print(ring)
    for r in reversed(range(N)):
        print("x" + "".join(grid[r]) + "x")
    print(ring)
    print("bit  centroid offset (rows, columns)")
    for net, dr, dc in centroids:
        print(f"{net:>3}  {dr:+.2f} {dc:+.2f}")
    LIB.write_gds(sys.argv[1])


if __name__ == "__main__":
    main()
