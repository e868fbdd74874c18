# Packet source reference layout

import os
import re

from draw_core import box, pcell, place, wire, via1, polycon, port

SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "analog", "source_reference.sp")

# The rows are drawn as the subtractor draws its diode: four series 20 um gates a row, the
# poly of each gate position one column through all rows, a dummy row at each end.
SERIES, LG, HR = 4, 20.0, 0.75      # gates a row, gate length, finger width
PITCH = LG + 0.38                   # gate pitch along a row
WR = SERIES * PITCH + 0.3           # row's diffusion length
GROUP = 30                          # rows between well ties


def fingers():
    """Fingers of each series level, as the schematic holds them."""
    with open(SCHEMATIC) as f:
        counts = {int(n) for n in re.findall(r"^XMP\w+ .*\bng=(\d+)", f.read(), re.M)}
    if len(counts) != 1:
        raise ValueError("source_reference levels differ in their finger counts: %s" % counts)
    return counts.pop()


def draw(ly):
    top = ly.create_cell("source_reference")
    nf = fingers()
    # Lower block: levels A..D left to right; upper block: E..H right to left, so NPD, the
    # fold, is the right strip of both and VGS1 the upper block's left strip. LU.a keeps every
    # P+ within 20 um of a well tie, so an ntap row splits the rows into groups of GROUP at most.
    groups = -(-nf // GROUP)
    sizes = [nf // groups + (1 if g < nf % groups else 0) for g in range(groups)]
    kinds = ["dummy"]
    for _ in range(2):
        for n in sizes:
            kinds += ["unit"] * n + ["tap"]
    kinds[-1] = "dummy"
    ys, taps, spans, y = [], [], [], 0.0
    for i, kind in enumerate(kinds):
        if kind == "tap":
            taps.append(y + 0.48)                   # 0.78 um over the last row's diffusion
            y += 2.26
            continue
        if kind == "unit" and kinds[i - 1] != "unit":
            spans.append([y - 0.48, None])
        if kind == "unit" and kinds[i + 1] != "unit":
            spans[-1][1] = y + HR + 0.48
        ys.append(y)
        y += HR + (0.9 if "dummy" in (kind, kinds[i + 1] if i + 1 < len(kinds) else None) else 0.3)
    units = list(range(1, len(ys) - 1))
    lower, upper = units[:nf], units[nf:]
    y_lo, y_hi = ys[1], ys[-2] + HR
    xc = [0.15 + PITCH * k for k in range(SERIES + 1)]
    gx = [0.34 + PITCH * k for k in range(SERIES)]
    x_spine = gx[0] + LG / 2

    # rows of series gates
    row = pcell(ly, "pmosHV", {"w": "%gu" % (SERIES * HR), "l": "%gu" % LG, "ng": SERIES})
    for yr in ys:
        place(top, row, 0, yr)

    # VGS1 gates: one poly column a gate position and group, contacted at both ends
    # The bars reach VGS1 through a Metal2 spine, since the lower block's left strip is VDDM.
    for lo, hi in spans:
        box(top, "psd", -0.18, lo + 0.08, WR + 0.18, hi - 0.08)
        for g in gx:
            box(top, "poly", g, lo, g + LG, hi)
            for x in (g + 5.0, g + 15.0):
                polycon(top, x, lo + 0.15)
                polycon(top, x, hi - 0.15)
        for yb in (lo + 0.15, hi - 0.15):
            box(top, "m1", 0.45, yb - 0.15, gx[-1] + LG, yb + 0.15)
            via1(top, x_spine, yb, m1=False)
    box(top, "psd", -0.18, ys[0] - 0.4, WR + 0.18, y_lo - 0.4)
    box(top, "psd", -0.18, y_hi + 0.4, WR + 0.18, ys[-1] + HR + 0.4)
    wire(top, "m2", x_spine, spans[0][0] + 0.15 - 0.245, x_spine, spans[-1][1] - 0.15 + 0.245, 0.3)
    box(top, "m1", xc[0] - 0.08, y_hi + 0.18, 0.45, y_hi + 0.48)
    box(top, "m1", xc[0] - 0.08, y_hi, xc[0] + 0.08, y_hi + 0.18)

    # inner nodes on Metal2, a column a strip and block
    # lower: VDDM (Metal1 at the left), NPA..NPC, NPD; upper: VGS1, NPG..NPE, NPD
    for rows, k0 in ((lower, 1), (upper, 0)):
        for k in range(k0, SERIES):
            for i in rows:
                via1(top, xc[k], ys[i] + HR / 2)
            wire(top, "m2", xc[k], ys[rows[0]] + HR / 2 - 0.245, xc[k], ys[rows[-1]] + HR / 2 + 0.245, 0.3)
    for i in units:
        via1(top, xc[SERIES], ys[i] + HR / 2)
    wire(top, "m2", xc[SERIES], ys[1] + HR / 2 - 0.245, xc[SERIES], ys[-2] + HR / 2 + 0.245, 0.3)

    # dummy rows on VDDM, an ntap row outside each and between groups
    xr = xc[SERIES] + 1.0
    tap = pcell(ly, "ntap1", {"w": "%gu" % WR, "l": "1u"})
    for yr, s in ((ys[0], -1), (ys[-1] + HR, 1)):
        for g in gx:
            box(top, "poly", g, yr, g + LG, yr + s * 0.42)
            for x in (g + 5.0, g + 15.0):
                polycon(top, x, yr + s * 0.27)
        box(top, "m1", xc[0] - 0.08, yr - s * 0.05, xr + 0.4, yr + s * 0.7)
        place(top, tap, 0, yr + s * 0.6 - (1.0 if s < 0 else 0))
    for yt in taps:
        place(top, tap, 0, yt)
        box(top, "m1", WR - 0.3, yt + 0.03, xr + 0.4, yt + 0.97)
    box(top, "m1", -0.3, ys[0] - 0.7, xc[0] + 0.08, ys[lower[-1]] + HR)
    box(top, "m1", xr, ys[0] - 0.7, xr + 0.4, ys[-1] + HR + 0.7)
    y_nw0, y_nw1 = ys[0] - 2.3, ys[-1] + HR + 2.3
    for lay in ("nwell", "tgo"):
        box(top, lay, -0.7, y_nw0, WR + 0.7, y_nw1)

    # ports: VDDM on the upper ntap row, VGS1 on its strip's column
    y_tap = ys[-1] + HR + 0.6
    port(top, "m1", "VDDM", 2.0, y_tap + 0.1, 6.0, y_tap + 0.9, draw=False)
    yv = ys[upper[-1]] + HR / 2
    port(top, "m2", "VGS1", xc[0] - 0.15, yv - 0.245, xc[0] + 0.15, yv + 0.245, draw=False)
    return top
