import sys

from shapes import (CAPM, DIFF, LI, LICON, LIB, M1, M2, M3, M4, MCON, NPC, NSDM, NWELL, POLY, PSDM, TAP, VIA1,
                    VIA2, VIA3, box, label, new_cell, square)

new_cell("comparator")


# SHAPES
def wire(layer, points, width):
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        box(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


WIDTH = {LI: 0.17, M1: 0.23, M2: 0.23, M3: 0.5, M4: 0.5}


def route(layer, *points):
    wire(layer, points, WIDTH[layer])


# CONTACT STACK
# One cut a level, with pads that meet each layer's enclosure and area.
LEVELS = ["poly", "li", "m1", "m2", "m3", "m4"]
CUT = {"poly": (LICON, 0.17), "li": (MCON, 0.17), "m1": (VIA1, 0.15), "m2": (VIA2, 0.2), "m3": (VIA3, 0.2)}
PAD = {"poly": (POLY, 0.33), "li": (LI, 0.33), "m1": (M1, 0.32), "m2": (M2, 0.37), "m3": (M3, 0.5),
       "m4": (M4, 0.5)}


def via(x, y, bottom, upper):
    levels = LEVELS[LEVELS.index(bottom):LEVELS.index(upper) + 1]
    for level in levels:
        layer, size = PAD[level]
        square(layer, x, y, size)
    for level in levels[:-1]:
        layer, size = CUT[level]
        square(layer, x, y, size)
    if bottom == "poly":
        square(NPC, x, y, 0.37)


# TRANSISTOR
# A row of vertical gates on one diffusion. Each strip is 0 (an inner node of
# a series stack, no contact), 1 (contacts and li), 2 (also a met1 strap) or
# 3 (one contact at the lower end).
SD = 0.29


def mos(kind, x, y, w, gates, strips, widths=None):
    widths = widths or [SD] * len(strips)
    xs, centres, spans = x, [], []
    for i, level in enumerate(strips):
        centres.append(xs + widths[i] / 2)
        xs += widths[i]
        if i < len(gates):
            spans.append((xs, xs + gates[i]))
            xs += gates[i]
    box(DIFF, x, y, xs, y + w)
    box(NSDM if kind == "n" else PSDM, x - 0.125, y - 0.125, xs + 0.125, y + w + 0.125)
    for x0, x1 in spans:
        box(POLY, x0, y - 0.13, x1, y + w + 0.13)                  # end caps
    licons = int((w - 0.29) / 0.34 + 1e-6) + 1
    first = y + w / 2 - (licons - 1) * 0.17
    for xc, level in zip(centres, strips):
        if level == 0:
            continue
        if level == 3:
            square(LICON, xc, y + 0.145, 0.17)
            box(LI, xc - 0.085, y - 0.02, xc + 0.085, y + 0.31)
            continue
        for k in range(licons):
            square(LICON, xc, first + k * 0.34, 0.17)
        lo, hi = first - 0.175, first + (licons - 1) * 0.34 + 0.175
        box(LI, xc - 0.085, lo, xc + 0.085, hi)
        if level == 2:
            strap(xc, lo, hi)
    return {"s": centres, "g": [(a + b) / 2 for a, b in spans], "span": spans,
            "y0": y, "y1": y + w, "x0": x, "x1": xs}


def strap(xc, y0, y1):
    """mcons inside the li from y0 to y1, under a met1 strap"""
    count = max(1, int((y1 - y0 - 0.17) / 0.36 + 1e-6) + 1)
    first = (y0 + y1) / 2 - (count - 1) * 0.18
    for k in range(count):
        square(MCON, xc, first + k * 0.36, 0.17)
    box(M1, xc - 0.13, first - 0.175, xc + 0.13, first + (count - 1) * 0.36 + 0.175)


def gate_pad(m, i, y, upper="li"):
    """extend gate i of m to a contact centred at y"""
    x0, x1 = m["span"][i]
    box(POLY, x0, min(y, m["y0"]), x1, max(y, m["y1"]))
    via((x0 + x1) / 2, y, "poly", upper)


def to_trunk(x, y, trunk):
    """met1 at x, y to a met3 trunk through a met2 jog"""
    via(x, y, "m1", "m2")
    route(M2, (x, y), (trunk, y))
    via(trunk, y, "m2", "m3")


# TAPS
# A row or column of licons and mcons under an li and met1 strap.
def tap(kind, x0, y0, x1, y1):
    box(TAP, x0, y0, x1, y1)
    box(PSDM if kind == "p" else NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    along = x1 - x0 > y1 - y0
    place = (lambda u, v: (u, v)) if along else (lambda u, v: (v, u))
    (u0, v0), (u1, v1) = place(x0, y0), place(x1, y1)
    mid = (v0 + v1) / 2
    count = int((u1 - u0 - 0.41) / 0.34 + 1e-6) + 1
    start = (u0 + u1) / 2 - (count - 1) * 0.17
    for k in range(count):
        square(LICON, *place(start + k * 0.34, mid), 0.17)
    lo, hi = start - 0.17, start + (count - 1) * 0.34 + 0.17
    mcons = int((hi - lo - 0.17) / 0.36 + 1e-6) + 1
    first = (lo + hi) / 2 - (mcons - 1) * 0.18
    for k in range(mcons):
        square(MCON, *place(first + k * 0.36, mid), 0.17)
    for layer in (LI, M1):
        box(layer, *place(lo, mid - 0.165), *place(hi, mid + 0.165))


# FRAME
XL, XR = -12.0, 13.5
YW, YT = 24.6, 31.0                       # nwell bottom and top
tap("p", XL, 0, XR, 0.41)
tap("p", XL, 0.41, XL + 0.41, 24.3)
tap("p", XR - 0.41, 0.41, XR, 24.3)
for x in (XL, XR - 0.41):
    box(LI, x + 0.04, 0.2, x + 0.37, 0.7)
    box(M1, x + 0.04, 0.2, x + 0.37, 0.7)
box(NWELL, XL, YW, XR, YT)
tap("n", XL + 0.4, 30.35, XR - 0.4, 30.76)
VSSL, VSSR = XL + 0.205, XR - 0.205       # column straps
CLKC, CLKX, VDD = -11.55, -10.29, 12.565  # met3 trunks

# DELAY STACK
# xmd2 to xmd5 share one poly comb, so clkc lands once.
d1 = mos("n", -10.435, 1.0, 0.42, [10, 10], [1, 0, 1])          # vss xmd5 dx3 xmd4 dx2
d2 = mos("n", -10.435, 2.38, 0.42, [10, 10], [2, 0, 1])         # clkx xmd2 dx1 xmd3 dx2
box(POLY, d1["span"][0][0], 1.55, d1["span"][1][1], 2.25)
via(0, 1.9, "poly", "m1")
route(M1, (0, 1.9), (-11.0, 1.9))
to_trunk(-11.0, 1.9, CLKC)
box(LI, d1["s"][2] - 0.085, 1.2, d1["s"][2] + 0.085, 2.6)        # dx2
box(LI, d1["s"][0] - 0.085, 0.2, d1["s"][0] + 0.085, 1.2)        # vss
via(d2["s"][0], 2.59, "m1", "m3")

# TAIL
t2 = mos("n", -0.935, 3.6, 0.42, [0.5, 8], [1, 0, 1])           # vss xmts tsw xmt3 tm2
t1 = mos("n", -8.435, 5.2, 0.42, [8, 8], [2, 0, 1])             # tail xmt1 tm1 xmt2 tm2
gate_pad(t2, 0, 4.39, "m1")
route(M1, (t2["g"][0], 4.39), (-11.0, 4.39))
to_trunk(-11.0, 4.39, CLKC)
box(LI, t2["s"][0] - 0.085, 0.2, t2["s"][0] + 0.085, 3.7)        # vss
box(LI, t1["s"][2] - 0.085, 3.7, t1["s"][2] + 0.085, 5.5)        # tm2
gate_pad(t2, 1, 4.39)
gate_pad(t1, 0, 5.99)
gate_pad(t1, 1, 5.99)
route(LI, (t1["g"][0], 5.99), (t1["g"][1], 5.99))
route(LI, (t2["g"][1], 4.39), (t2["g"][1], 5.99))
via(t1["g"][1], 5.99, "li", "m1")
route(M1, (t1["g"][1], 5.99), (VDD, 5.99))
via(VDD, 5.99, "m1", "m3")
via(t1["s"][0], 5.41, "m1", "m2")
route(M2, (t1["s"][0], 5.41), (t1["s"][0], 9.0), (-t1["s"][0], 9.0))   # crosses all four drains

# INPUT PAIR
# Fingers A B B A, xm1 on A and xm2 on B, on two diffusions mirrored about
# the axis. Every drain is an end strip, so dap and dan carry the same
# junction. A dummy finger on its own diffusion, wholly on vss, lies beyond
# each end and between the halves, so all four drains see the same edge.
# The dummies are contacted at their lower ends only.
left = mos("n", -6.46, 8.2, 8, [2, 2], [1, 2, 1])               # dap xm1 tail xm2 dan
right = mos("n", 1.59, 8.2, 8, [2, 2], [1, 2, 1])               # dan xm2 tail xm1 dap
s = left["s"] + right["s"]
g = left["g"] + right["g"]
for x0 in (-9.34, -1.29, 6.76):
    dummy = mos("n", x0, 8.2, 8, [2], [3, 3])
    gate_pad(dummy, 0, 6.6)
    for x in dummy["s"]:
        # The li runs the whole strip, so each drain faces vss li on its outer side.
        box(LI, x - 0.085, 8.285, x + 0.085, 16.115)
        if x0 < 0 < x0 + 2.58:
            # The input bars pass under, so the centre dummy drops on met1.
            square(MCON, x, 8.345, 0.17)
            box(M1, x - 0.115, 6.6, x + 0.115, 8.505)
            via(x, 6.6, "li", "m1")
        else:
            box(LI, x - 0.085, 6.6, x + 0.085, 8.4)
box(NSDM, -9.465, 8.075, 9.465, 16.325)
gate_pad(left, 1, 7.83)
gate_pad(right, 0, 7.83)
route(LI, (g[1], 7.83), (g[2], 7.83))
via(g[2], 7.83, "li", "m1")
route(M1, (g[2], 7.83), (10.6, 7.83))
label(M1, 10.4, 7.83, "inn", port=True)
gate_pad(left, 0, 7.2)
gate_pad(right, 1, 7.2)
route(LI, (g[0], 7.2), (g[3], 7.2))
via(g[0], 7.2, "li", "m1")
route(M1, (g[0], 7.2), (-10.6, 7.2))
label(M1, -10.4, 7.2, "inp", port=True)
route(LI, (VSSL, 6.6), (VSSR, 6.6))
for i in (1, 4):
    via(s[i], 9.0, "m1", "m2")                                   # tail

# DRAIN BARS
# dap and dan each join their two strips on a met2 bar across the top of the
# pair, between two vss shields, and rise to the cascodes on met1 at the same
# distance from the axis. Each bar and each riser crosses the other node
# once, and the dan riser runs on down past the dap bar.
YAP, YAN, SHIELD = 15.2, 15.8, 0.55
for i, y in ((0, YAP), (5, YAP), (2, YAN), (3, YAN)):
    for yc in (YAP, YAN):
        square(MCON, s[i], yc, 0.17)
        square(M1, s[i], yc, 0.32)
    via(s[i], y, "m1", "m2")
route(M2, (s[0], YAP), (s[5], YAP))                              # dap
# The dan bar runs 0.3 um further at each end, for the vss that the tap
# columns add to the outer strips.
route(M2, (s[0] - 0.3, YAN), (s[5] + 0.3, YAN))                  # dan
for y in (YAP - SHIELD, YAN + SHIELD):
    route(M2, (VSSL, y), (VSSR, y))
    via(VSSL, y, "m1", "m2")
    via(VSSR, y, "m1", "m2")

# CASCODES
c1 = mos("n", -2.08, 17.2, 4, [0.5], [2, 2])                    # dip xmc1 dap
c2 = mos("n", 1.0, 17.2, 4, [0.5], [2, 2])                      # dan xmc2 din
for sign, y in ((-1, YAP), (1, YAN)):
    x = sign * 1.145
    route(M1, (x, YAP), (x, 17.5))
    square(M1, x, YAP, 0.32)
    square(M1, x, YAN, 0.32)
    via(x, y, "m1", "m2")
gate_pad(c1, 0, 16.9)
gate_pad(c2, 0, 16.9)
route(LI, (-2.3, 16.9), (2.3, 16.9))
for x in (-2.3, 2.3):
    via(x, 16.9, "li", "m1")
route(M1, (-2.3, 16.9), (-3.2, 16.9))                            # matches the vdd feed
route(M1, (2.3, 16.9), (VDD, 16.9))
via(VDD, 16.9, "m1", "m3")

# DELAY CAPACITOR
cd = mos("n", -10.0, 17.2, 2, [6], [1, 1])
gate_pad(cd, 0, 16.83, "m2")
route(M2, (cd["g"][0], 16.83), (CLKX, 16.83))
via(CLKX, 16.83, "m2", "m3")
route(LI, (cd["s"][1], 19.0), (cd["s"][1], 19.5), (cd["s"][0], 19.5), (cd["s"][0], 18.2), (VSSL, 18.2))

# LATCH
# xmrp and xmrn sit on the same axis as the pair, the cross-coupled inverters
# xmlnp, xmlpp and xmlnn, xmlpn share their gates across the well edge.
l1 = mos("n", -2.435, 21.9, 0.5, [2, 2], [2, 2, 2])              # lp xmrp vss xmrn ln
# A narrow stub keeps the gate contacts of xmrp and xmrn clear of the cascode gates.
for sign in (-1, 1):
    box(POLY, sign * 0.6 - 0.165, 21.53, sign * 0.6 + 0.165, 21.9)
    via(sign * 0.6, 21.53, "poly", "m1")
route(M1, (c1["s"][0], 21.0), (c1["s"][0], 21.53), (-0.6, 21.53))
route(M1, (c2["s"][1], 21.0), (c2["s"][1], 21.53), (0.6, 21.53))
route(M1, (c1["s"][0], 21.53), (-3.5, 21.53))
route(M1, (c2["s"][1], 21.53), (3.5, 21.53))
via(-3.5, 21.53, "m1", "m3")
via(3.5, 21.53, "m1", "m3")
via(0, 22.15, "m1", "m2")
route(M2, (VSSL, 22.15), (VSSR, 22.15))                          # crosses both trunks
via(VSSL, 22.15, "m1", "m2")
via(VSSR, 22.15, "m1", "m2")
l2 = mos("n", -2.935, 22.9, 1.1, [2.5, 2.5], [2, 2, 2])          # lp xmlnp vss xmlnn ln
box(NSDM, l2["x0"] - 0.125, l1["y0"] - 0.125, l2["x1"] + 0.125, l2["y1"] + 0.125)
box(M1, -0.13, 22.2, 0.13, 23.2)
route(M1, (l1["s"][0], 22.2), (l1["s"][0], 22.65), (l2["s"][0], 22.65), (l2["s"][0], 23.1))
route(M1, (l1["s"][2], 22.2), (l1["s"][2], 22.65), (l2["s"][2], 22.65), (l2["s"][2], 23.1))
p3 = mos("p", -4.435, 25.15, 1.9, [4, 4], [2, 2, 2])             # lp xmlpp lt xmlpn ln
box(POLY, p3["span"][0][0], 24.13, p3["span"][0][1], 25.02)
box(POLY, p3["span"][1][0], 24.13, p3["span"][1][1], 25.02)
via(-1.395, 24.3, "poly", "m1")
via(1.395, 24.8, "poly", "m1")
route(M1, (l2["s"][0], 23.9), (l2["s"][0], 24.8), (1.395, 24.8))
route(M1, (l2["s"][0], 24.8), (p3["s"][0], 24.8), (p3["s"][0], 25.4))
route(M1, (l2["s"][2], 23.9), (l2["s"][2], 24.3), (-1.395, 24.3))
route(M1, (l2["s"][2], 24.3), (p3["s"][2], 24.3), (p3["s"][2], 25.4))
label(M1, l2["s"][0], 23.45, "lp")
label(M1, l2["s"][2], 23.45, "ln")

# LATCH SUPPLY
pb = mos("p", -0.145, 27.6, 0.42, [10, 0.5], [2, 0, 2])          # lt xmll lsw xmls vdd
box(M1, -0.13, 26.9, 0.13, 27.7)
box(PSDM, -0.27, 27.0, 4.56, 27.6)
box(POLY, pb["span"][0][0], pb["y1"], pb["span"][0][1], 28.39)   # xmll gate to vss
# vss on met3 1 um outside each trunk screens dip and din alike from the
# clock inverter and the SR latch. The right one takes the gate of xmll to vss.
XSH = 5.0
via(XSH, 28.39, "poly", "m3")
for x in (-XSH, XSH):
    route(M3, (x, 21.0), (x, 30.35))
    via(x, 22.15, "m2", "m3")
gate_pad(pb, 1, 27.23, "m2")
route(M2, (pb["g"][1], 27.23), (pb["g"][1], 30.1), (CLKX, 30.1))
via(CLKX, 30.1, "m2", "m3")
route(M1, (pb["s"][2], 27.8), (pb["s"][2], 30.55))

# PRECHARGE AND CLOCK DELAY
pc = mos("p", -0.585, 29.3, 0.42, [0.15, 0.15], [2, 2, 2])        # dip xmpp vdd xmpn din
box(POLY, pc["span"][0][0], 28.735, pc["span"][1][1], 29.17)
via(0, 28.9, "poly", "m2")
route(M1, (0, 29.5), (0, 30.55))
via(-3.5, 29.51, "m1", "m3")
via(3.5, 29.51, "m1", "m3")
route(M1, (-3.5, 29.51), (pc["s"][0], 29.51))
route(M1, (3.5, 29.51), (pc["s"][2], 29.51))
route(M3, (-3.5, 21.53), (-3.5, 30.5))
route(M3, (3.5, 21.53), (3.5, 30.5))
label(M1, -2.0, 29.51, "dip")
label(M1, 2.0, 29.51, "din")
d7 = mos("n", -8.0, 23.84, 0.42, [1], [2, 2])                   # clkd xmd7 vss
d6 = mos("p", -8.0, 25.15, 1, [0.5], [2, 2])                    # clkd xmd6 vdd
box(POLY, d7["span"][0][0], 24.26, d7["span"][0][1], 24.9)
box(POLY, d6["span"][0][0], 24.9, d6["span"][0][1], 25.15)
via(-7.05, 24.6, "poly", "m2")
route(M2, (-7.05, 24.6), (CLKX, 24.6))
via(CLKX, 24.6, "m2", "m3")
route(M1, (d7["s"][1], 24.05), (d7["s"][1], 22.15))
via(d7["s"][1], 22.15, "m1", "m2")
route(M1, (d7["s"][0], 24.05), (d7["s"][0], 27.3))
via(d7["s"][0], 27.3, "m1", "m2")
route(M2, (d7["s"][0], 27.3), (-d7["s"][0], 27.3))               # crosses both trunks
route(M2, (0, 27.3), (0, 28.9))
route(M1, (d6["s"][1], 25.6), (d6["s"][1], 30.55))
label(M1, d7["s"][0], 26.5, "clkd")
d1p = mos("p", -8.5, 29.3, 0.42, [0.5], [2, 2])                  # clkx xmd1 vdd
gate_pad(d1p, 0, 28.9, "m2")
route(M2, (d1p["g"][0], 28.9), (CLKC, 28.9))
via(CLKC, 28.9, "m2", "m3")
via(d1p["s"][0], 29.51, "m1", "m2")
route(M2, (d1p["s"][0], 29.51), (CLKX, 29.51))
via(CLKX, 29.51, "m2", "m3")
route(M1, (d1p["s"][1], 29.5), (d1p["s"][1], 30.55))
route(M3, (CLKC, 1.9), (CLKC, 28.9))
route(M3, (CLKX, 2.59), (CLKX, 30.1))

# SR LATCH
# Inverters on both sides of the NAND pair, N below and P above the well edge
# on shared gates.
YN, YP, YG, YVSS = 23.84, 25.11, 24.59, 22.9
si_n = mos("n", 4.9, YN, 0.42, [1], [2, 2])                     # vss xmisn sb
si_p = mos("p", 4.9, YP, 0.42, [1], [2, 2])                     # vdd xmisp sb
nd_n = mos("n", 7.08, YN, 0.42, [0.5] * 4, [2, 0, 2, 0, 2])       # q xmq3 xq xmq4 vss xmb4 xb xmb3 qb
nd_p = mos("p", 7.08, YP, 0.42, [0.5] * 4, [2, 2, 2, 2, 2])       # vdd xmq1 q xmq2 vdd xmb2 qb xmb1 vdd
ri_n = mos("n", 11.13, YN, 0.42, [1], [2, 2])                   # rb xmirn vss
ri_p = mos("p", 11.13, YP, 0.42, [1], [2, 2])                   # rb xmirp vdd
box(NSDM, si_n["x0"] - 0.125, YN - 0.125, ri_n["x1"] + 0.125, YN + 0.545)
box(PSDM, si_n["x0"] - 0.125, YP - 0.125, ri_n["x1"] + 0.125, YP + 0.545)
box(PSDM, p3["x1"], p3["y0"] - 0.125, si_p["x0"], YP + 0.545)
for m in (si_n, nd_n, ri_n):
    for x0, x1 in m["span"]:
        box(POLY, x0, YN + 0.42, x1, YP)
# lp and ln reach the input inverters on two met4 tracks of the same length.
# They swap tracks on the axis, lp passing under ln on met3, so over the
# latch each is the mirror of the other and each crosses both trunks. They
# drop to gate extensions below the n devices.
YA, YB, YSR = 22.6, 24.3, 23.45
YM = (YA + YB) / 2
for m, x in ((si_n, 6.01), (ri_n, 11.6)):
    box(POLY, m["span"][0][0], YSR - 0.165, m["span"][0][1], YN)
    via(x, YSR, "poly", "m4")
for sign in (-1, 1):
    box(M1, sign * 2.16, 22.3, sign * 2.92, YA + 0.16)             # no notch under the stack
    via(sign * 2.54, YA, "m1", "m4")
route(M4, (-6.26, YA), (-0.8, YA))                               # lp
via(-0.8, YA, "m3", "m4")
route(M3, (-0.8, YA), (-0.8, YM), (0.8, YM), (0.8, YB))
via(0.8, YB, "m3", "m4")
route(M4, (0.8, YB), (11.85, YB), (6.01, YB), (6.01, YSR))
route(M4, (-6.26, YB), (0, YB), (0, YA), (11.85, YA))            # ln
# A dummy drop on ln mirrors that of lp, so dip sees what din sees.
route(M4, (-6.01, YB), (-6.01, YSR))
route(M4, (11.6, YA), (11.6, YSR))
sb, rb = si_n["s"][1], ri_n["s"][0]
route(M1, (sb, 24.0), (sb, 25.3))
route(M1, (rb, 24.0), (rb, 25.3))
via(sb, YG, "li", "m1")
via(rb, YG, "li", "m1")
via(nd_n["g"][0], YG, "poly", "li")
via(nd_n["g"][3], YG, "poly", "li")
route(LI, (sb, YG), (nd_n["g"][0], YG))
route(LI, (rb, YG), (nd_n["g"][3], YG))
q, qb = nd_n["s"][0], nd_n["s"][4]
route(M1, (q, 24.0), (q, 24.75), (nd_p["s"][1], 24.75), (nd_p["s"][1], 25.3))
route(M1, (qb, 24.0), (qb, 24.75), (nd_p["s"][3], 24.75), (nd_p["s"][3], 25.3))
gate_pad(nd_n, 1, YN - 0.37)
route(LI, (qb, 23.9), (qb, YN - 0.37), (nd_n["g"][1], YN - 0.37))
gate_pad(nd_p, 2, YP + 0.79)
route(LI, (nd_p["s"][1], 25.4), (nd_p["s"][1], YP + 0.79), (nd_p["g"][2], YP + 0.79))
for x in (si_n["s"][0], nd_n["s"][2], ri_n["s"][1]):
    route(M1, (x, 24.0), (x, YVSS))
route(M1, (si_n["s"][0], YVSS), (VSSR, YVSS))
for x in (si_p["s"][0], nd_p["s"][0], nd_p["s"][2], nd_p["s"][4], ri_p["s"][1]):
    route(M1, (x, 25.3), (x, 26.2))
route(M1, (si_p["s"][0], 26.2), (VDD, 26.2))
via(VDD, 26.2, "m1", "m3")
via(VDD, 30.55, "m1", "m3")
route(M3, (VDD, 5.99), (VDD, 30.55))
label(M1, q, 24.05, "q", port=True)
label(M1, qb, 24.05, "qb", port=True)

# INTEGRATION CAPACITORS
# Both bottom plates are vss on one met3 plate. The dip and din trunks end
# more than 1.34 um short of the capacitors and reach the top plates on met4.
CY = 32.2
for sign, name in ((-1, "dip"), (1, "din")):
    x0 = 0.42 if sign > 0 else -8.42
    box(CAPM, x0, CY, x0 + 8, CY + 8)
    box(M4, x0, CY, x0 + 8, CY + 8)
    for i in range(9):
        for j in range(9):
            square(VIA3, x0 + 0.8 + i * 0.8, CY + 0.8 + j * 0.8, 0.2)
    via(sign * 3.5, 30.5, "m3", "m4")
    route(M4, (sign * 3.5, 30.5), (sign * 3.5, CY + 1))
    label(M4, sign * 4.42, CY + 4, name)
box(M3, XL, CY - 0.14, XR, CY + 8.14)
for y in (CY + 1, CY + 3, CY + 5, CY + 7):
    via(VSSR, y, "m2", "m3")
route(M2, (VSSR, YVSS), (VSSR, CY + 7))
via(VSSR, YVSS, "m1", "m2")

# PORTS
label(M1, -10.0, 1.9, "clkc", port=True)
label(M1, 0, 30.55, "vdd", port=True)
label(M1, 0, 0.205, "vss", port=True)

LIB.write_gds(sys.argv[1])
