# Trim DAC array layout

import os
import sys

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [KIT, KIT + "/pycell4klayout-api/source/python"]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "activ": (1, 0), "psd": (14, 0), "poly": (5, 0), "cont": (6, 0),
    "m1": (8, 0), "m1pin": (8, 2), "via1": (19, 0), "m2": (10, 0), "m2pin": (10, 2),
    "nwell": (31, 0), "nbl": (32, 0), "tgo": (44, 0),
}


# helpers

def box(cell, layer, x1, y1, x2, y2):
    li = cell.layout().layer(*LAYERS[layer])
    cell.shapes(li).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(top, cell, x, y):
    """Place a kit PCell (made once by pcell) with its origin at (x, y)."""
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def pcell(ly, name, params):
    return ly.create_cell(name, "SG13_dev", params)


def wire(cell, layer, x1, y1, x2, y2, w):
    """Straight wire of width w between two points on one axis."""
    if x1 == x2:
        box(cell, layer, x1 - w / 2, y1, x2 + w / 2, y2)
    else:
        box(cell, layer, x1, y1 - w / 2, x2, y2 + w / 2)


def via1(cell, x, y):
    """Via1 alone; the metal on both sides is drawn by the wires."""
    box(cell, "via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def polycons(cell, x1, x2, y):
    """A row of poly contacts centred on y between x1 and x2, pitch 0.4 um."""
    n = int((x2 - x1 - 0.16) / 0.4) + 1
    x0 = (x1 + x2) / 2 - (n - 1) * 0.2
    for i in range(n):
        x = x0 + 0.4 * i
        box(cell, "cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def port(cell, metal, text, x1, y1, x2, y2):
    """Metal with its pin shape and the port's label."""
    box(cell, metal, x1, y1, x2, y2)
    li = cell.layout().layer(*LAYERS[metal + "pin"])
    b = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(li).insert(b)
    cell.shapes(li).insert(db.DText(text, db.DTrans(b.center().x, b.center().y)))


# trim DAC

OWNERS = {"R": 70, "F": 54, "4": 16, "3": 8, "2": 4, "1": 2, "0": 1}


def row_order():
    """Rows bottom to top: bit 0 on the axis, each other owner half above and half below.

    Each half is filled by the owner whose share is most behind, so the owners interleave.
    """
    half = {o: n // 2 for o, n in OWNERS.items() if o != "0"}
    total = sum(half.values())
    placed = {o: 0 for o in half}
    seq = []
    for t in range(total):
        o = max(half, key=lambda o: (t + 0.5) * half[o] / total - placed[o])
        placed[o] += 1
        seq.append(o)
    return seq[::-1] + ["0"] + seq


def draw_trim_dac(ly):
    top = ly.create_cell("trim_dac")
    rows = row_order()
    pitch, fp = 0.75, 10.38          # row pitch (Gat.b1), finger pitch of the PCell
    xs = [0.07 + fp * k for k in range(6)]          # left edges of the diffusion strips
    gx = [0.34 + fp * k for k in range(5)]          # left edges of the five gates
    top_y = (len(rows) - 1) * pitch + 0.5
    ybot, ytop = -1.4, top_y + 0.9                  # dummy rows
    inner = ["R", "F", "4", "3", "2", "1"]          # bit 0 has one row: no inner buses
    nets_e = ["VGS1", "IREF", "N4E", "N3E", "N2E", "N1E", "N0E"]
    e_net = {"R": "IREF", "F": "VGS1", "4": "N4E", "3": "N3E", "2": "N2E", "1": "N1E", "0": "N0E"}

    def bus_x(k, j):
        return xs[k] - 0.6 - 0.5 * j

    # rows of five series gates, dummies at both ends
    unit = pcell(ly, "nmosHV", {"w": "2.5u", "l": "10u", "ng": 5})
    for r in range(len(rows)):
        place(top, unit, 0, r * pitch)
    for yd in (ybot, ytop):
        place(top, unit, 0, yd)
    box(top, "tgo", -0.27, ybot - 0.86, 52.47, ytop + 1.36)

    # IREF gates: the poly columns merge row to row, contacted below and above the mirrors
    for g in gx:
        box(top, "poly", g, -0.52, g + 10.0, 0)
        box(top, "poly", g, top_y, g + 10.0, top_y + 0.52)
        polycons(top, g + 0.25, g + 9.75, -0.37)
        polycons(top, g + 0.25, g + 9.75, top_y + 0.37)
    for y in (-0.37, top_y + 0.37):
        wire(top, "m1", 0.5, y, gx[4] + 10.0, y, 0.26)
        via1(top, bus_x(5, 1), y)
    port(top, "m1", "IREF", 0.5, -0.5, 4.0, -0.24)

    # dummies: every diffusion and the gate on VSS
    for yd, yc in ((ybot, ybot - 0.37), (ytop, ytop + 0.87)):
        for g in gx:
            if yc < yd:
                box(top, "poly", g, yc - 0.15, g + 10.0, yd)
            else:
                box(top, "poly", g, yd + 0.5, g + 10.0, yc + 0.15)
            polycons(top, g + 0.25, g + 9.75, yc)
        box(top, "m1", -1.52, min(yd, yc - 0.13), 53.92, max(yd + 0.5, yc + 0.13))

    # jogs and Via1 from each strip to its owner's bus
    span = {}
    for r, o in enumerate(rows):
        y = r * pitch + 0.25
        for k in range(1, 6):
            if k < 5 and o == "0":
                wire(top, "m1", xs[k] - 0.3, y, xs[k] + 0.16, y, 0.26)  # M1.d
                continue
            j = nets_e.index(e_net[o]) if k == 5 else inner.index(o)
            x = bus_x(k, j)
            wire(top, "m1", x - 0.145, y, xs[k] + 0.16, y, 0.26)
            via1(top, x, y)
            lo, hi = span.get((k, j), (y, y))
            span[(k, j)] = (min(lo, y), max(hi, y))

    # inner-node buses on Metal2, one per owner and diffusion
    for (k, j), (lo, hi) in span.items():
        if k < 5:
            wire(top, "m2", bus_x(k, j), lo - 0.145, bus_x(k, j), hi + 0.145, 0.26)

    # bit switches above the array, fanned out from the top-node buses
    ysw = ytop + 4.2
    fan0 = ytop + 1.4
    sw = pcell(ly, "nmosHV", {"w": "1u", "l": "0.5u", "ng": 1})
    xsw = [36.0 + 2.5 * b for b in range(5)]
    for b in range(5):
        x = xsw[b]
        place(top, sw, x, ysw)
        j = nets_e.index("N%dE" % b)
        yf = fan0 + 0.5 * (6 - j)
        lo, _ = span[(5, j)]
        wire(top, "m2", bus_x(5, j), lo - 0.145, bus_x(5, j), yf + 0.13, 0.26)
        wire(top, "m2", x + 0.05, yf, bus_x(5, j) + 0.13, yf, 0.26)
        wire(top, "m2", x + 0.15, yf - 0.13, x + 0.15, ysw + 0.645, 0.2)
        box(top, "m1", x + 0.045, ysw + 0.355, x + 0.255, ysw + 0.645)
        via1(top, x + 0.15, ysw + 0.5)
        box(top, "m1", x + 0.925, ysw + 0.355, x + 1.135, ysw + 0.645)
        via1(top, x + 1.03, ysw + 0.5)
        wire(top, "m2", x + 1.03, ysw + 0.305, x + 1.03, ysw + 1.66, 0.2)
        box(top, "poly", x + 0.34, ysw - 0.47, x + 0.84, ysw)
        box(top, "cont", x + 0.51, ysw - 0.40, x + 0.67, ysw - 0.24)
        port(top, "m1", "T%d" % b, x + 0.34, ysw - 0.45, x + 0.84, ysw - 0.19)
    box(top, "tgo", xsw[0] - 0.27, ysw - 0.81, xsw[4] + 1.45, ysw + 1.52)

    # VGS1 and IREF buses, VGS1 line over the switch drains
    lo, _ = span[(5, 0)]
    wire(top, "m2", bus_x(5, 0), lo - 0.145, bus_x(5, 0), ysw + 1.66, 0.26)
    port(top, "m2", "VGS1", xsw[0] + 0.93, ysw + 1.40, bus_x(5, 0) + 0.13, ysw + 1.66)
    wire(top, "m2", bus_x(5, 1), -0.52, bus_x(5, 1), top_y + 0.52, 0.26)

    # substrate ring of ptaps on VSS, also the sources' rail
    x0, x1, y0, y1 = -1.6, 53.0, ybot - 2.2, ysw + 1.9
    ring(ly, top, "ptap1", x0, x1, y0, y1)
    box(top, "m1", -1.52, y0 + 0.08, 0.23, y1 + 0.92)
    port(top, "m1", "VSS", x0 + 0.08, y0 + 0.08, x1 + 0.92, y0 + 0.92)

    # n-well guard ring on VDDA
    x0, x1, y0, y1 = x0 - 2.24, x1 + 2.24, y0 - 2.24, y1 + 2.24
    ring(ly, top, "ntap1", x0, x1, y0, y1)
    port(top, "m1", "VDDA", x0 + 0.08, y0 + 0.08, x1 + 0.92, y0 + 0.92)
    return top


def ring(ly, top, name, x0, x1, y0, y1):
    """A ring of 1 um tap bars with its inner corner at (x0 + 1, y0 + 1); corners closed in metal and implant."""
    h = y1 + 1.0 - y0
    wide = x1 - x0 - 1.6
    side = pcell(ly, name, {"w": "1u", "l": "%.3fu" % h})
    end = pcell(ly, name, {"w": "%.3fu" % wide, "l": "1u"})
    place(top, side, x0, y0)
    place(top, side, x1, y0)
    place(top, end, x0 + 1.3, y0)
    place(top, end, x0 + 1.3, y1)
    fills = [("m1", 0.08)] + ([("psd", -0.03)] if name == "ptap1" else [("nwell", -0.24), ("nbl", -0.24)])
    for layer, d in fills:
        for a, b, c, e in ((x0, y0, x0 + 1, y1 + 1), (x1, y0, x1 + 1, y1 + 1),
                           (x0, y0, x1 + 1, y0 + 1), (x0, y1, x1 + 1, y1 + 1)):
            box(top, layer, a + d, b + d, c - d, e - d)


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    os.makedirs(out, exist_ok=True)
    ly = db.Layout()
    ly.dbu = 0.001
    top = draw_trim_dac(ly)
    ly.write(os.path.join(out, "trim_dac.gds"))
