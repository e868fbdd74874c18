# Channel layout: the six analog cells, each from its own module but the core's three here

import os
import sys

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [KIT, KIT + "/pycell4klayout-api/source/python"]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "activ": (1, 0), "psd": (14, 0), "poly": (5, 0), "cont": (6, 0),
    "m1": (8, 0), "m1pin": (8, 2), "via1": (19, 0), "m2": (10, 0), "m2pin": (10, 2),
    "nwell": (31, 0), "nbl": (32, 0), "tgo": (44, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0),
    "tm1": (126, 0),
}


# shared helpers

def box(cell, layer, x1, y1, x2, y2):
    li = cell.layout().layer(*LAYERS[layer])
    cell.shapes(li).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pcell(ly, name, params):
    """One kit PCell; the kit's w is the width of all fingers together."""
    return ly.create_cell(name, "SG13_dev", params)


def place(top, cell, x, y, mirror=False):
    """Place a cell with its origin at (x, y); mirror flips it about the y axis."""
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(2 if mirror else 0, mirror, x, y)))


def wire(cell, layer, x1, y1, x2, y2, w):
    """Straight wire of width w between two points on one axis."""
    if x1 == x2:
        box(cell, layer, x1 - w / 2, y1, x2 + w / 2, y2)
    else:
        box(cell, layer, x1, y1 - w / 2, x2, y2 + w / 2)


def via1(cell, x, y, m1=True, m2=True):
    """Via1 with its pads; leave out a pad where a drawn wire already encloses the via."""
    box(cell, "via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if m1:
        box(cell, "m1", x - 0.145, y - 0.195, x + 0.145, y + 0.195)
    if m2:
        box(cell, "m2", x - 0.15, y - 0.245, x + 0.15, y + 0.245)


def stack(cell, x, y):
    """Via1 to Via4 stacked at (x, y), with their pads from Metal1 to Metal5."""
    box(cell, "m1", x - 0.145, y - 0.195, x + 0.145, y + 0.195)
    for cut, metal in (("via1", "m2"), ("via2", "m3"), ("via3", "m4"), ("via4", "m5")):
        box(cell, cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        box(cell, metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def mos(ly, top, name, x, y, wf, l, ng=1):
    """One kit MOS of ng fingers of width wf; the centres of its strips and its gates' edges."""
    place(top, pcell(ly, name, {"w": "%gu" % (wf * ng), "l": "%gu" % l, "ng": ng}), x, y)
    fp = l + 0.38
    strips = [x + 0.15 + fp * i for i in range(ng + 1)]
    gates = [(x + 0.34 + fp * k, x + 0.34 + fp * k + l) for k in range(ng)]
    return strips, gates


def strip(cell, xs, y1, y2):
    """Metal1 on a diffusion strip centred on xs, from y1 to y2."""
    box(cell, "m1", xs - 0.08, y1, xs + 0.08, y2)


def polycon(cell, x, y):
    """Contact on poly that is already drawn under (x, y), with its Metal1 pad."""
    box(cell, "cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, "m1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)


def port(cell, metal, text, x1, y1, x2, y2, draw=True):
    """The port's pin shape and label, on its metal; draw=False where the metal is drawn."""
    if draw:
        box(cell, metal, x1, y1, x2, y2)
    li = cell.layout().layer(*LAYERS[metal + "pin"])
    b = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(li).insert(b)
    cell.shapes(li).insert(db.DText(text, db.DTrans(b.center().x, b.center().y)))


def polycons(cell, x1, x2, y):
    """A row of poly contacts centred on y between x1 and x2, pitch 0.4 um."""
    n = int((x2 - x1 - 0.16) / 0.4) + 1
    x0 = (x1 + x2) / 2 - (n - 1) * 0.2
    for i in range(n):
        x = x0 + 0.4 * i
        box(cell, "cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


# Junctions of wells tied to signal nets, which Magic's extraction does not carry: a cell's
# drawing records each well as it draws it, main writes them beside its GDS as SPICE lines, and
# the finger merge adds them to the extracted netlist.
JUNCTIONS = {}


def nwell_junction(top, net, x1, y1, x2, y2, substrate="VSS"):
    """Record the junction to the substrate of a drawn n-well box tied to net.

    The kit's isolbox with its p-well node on its well node is its n-well (nBuLay) to substrate
    junction alone, the ddnwpsub inside it.
    """
    w, l = abs(x2 - x1), abs(y2 - y1)
    JUNCTIONS.setdefault(top.name, []).append(
        f"Xwell_{net} {net} {net} {substrate} isolbox w={w:.3f}u l={l:.3f}u")


def pwell_junction(top, net, ring_net, outer, hole, substrate="VSS"):
    """Record the junctions of an isolated p-well on net in a ring and nBuLay on ring_net.

    outer is the nBuLay's box (ring to substrate), hole the p-well inside the ring (p-well to
    ring and nBuLay); their areas and perimeter go to the kit's isolbox as drawn, since its own
    formula assumes a narrower ring.
    """
    w, l = abs(outer[2] - outer[0]), abs(outer[3] - outer[1])
    hw, hl = abs(hole[2] - hole[0]), abs(hole[3] - hole[1])
    JUNCTIONS.setdefault(top.name, []).append(
        f"Xwell_{net} {net} {ring_net} {substrate} isolbox w={w:.3f}u l={l:.3f}u "
        f"aw={hw * hl:.3f}p pw={2 * (hw + hl):.3f}u")


def ring(ly, top, name, x0, x1, y0, y1):
    """Ring of 1 um tap bars whose left, right, bottom and top bars start at x0, x1, y0, y1.

    The end bars stop 0.3 um short of the side bars; Metal1, implant and well close the corners.
    """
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




def switch_pair(ly, top, yd, x_drain):
    """M3 (VB, PH) and M2 (IN, PHB) sharing drain D on D's line yd, D to x_drain, and C_D.

    Gives the switches' left edge and lower strip (ax, ay), their width, the strips' pitch and
    the gates' y (PH, PHB).
    """
    # Each is 0.5 x 0.4 um: the spread of width and length leaves part of each gate edge's
    # coupling in the packet, so the switches are kept small. The pair stands upright, so D
    # leaves its strip between the gates' ends, straight towards M1's drain.
    ws, ls = 0.5, 0.4
    sp = ls + 0.38                                  # pitch of the three diffusion strips
    ax = -0.7 - 1.8 - 0.62 - ws                     # NW.b1 to the array's well
    ay = yd - sp - 0.15                             # D's strip on D's line
    sw = pcell(ly, "pmosHV", {"w": "%gu" % (2 * ws), "l": "%gu" % ls, "ng": 2})
    top.insert(db.DCellInstArray(sw.cell_index(), db.DTrans(1, False, ax + ws, ay)))
    gy = [ay + 0.34 + ls / 2, ay + 0.34 + sp + ls / 2]   # PH, PHB
    for y in gy:
        box(top, "poly", ax - 0.46, y - ls / 2, ax, y + ls / 2)
        box(top, "cont", ax - 0.39, y - 0.08, ax - 0.23, y + 0.08)
        box(top, "m1", ax - 0.6, y - 0.13, ax - 0.18, y + 0.13)
    place(top, pcell(ly, "ntap1", {"w": "1u", "l": "1u"}), ax - 0.5, ay - 1.7)
    box(top, "m1", ax, ay - 0.73, ax + ws, ay + 0.23)
    for lay in ("nwell", "tgo"):
        box(top, lay, ax - 1.12, ay - 2.32, ax + ws + 0.62, ay + 2 * sp + 0.3 + 0.62)

    # D: from between the gates to M1's drain, up to the MIM's top plate on the way
    # The MIM sits over the switches on its VB plate; D's via stack stands beside the plate.
    wire(top, "m1", ax + ws, yd, x_drain, yd, 0.16)
    xm = ax + ws / 2                                # MIM's centre
    xv = xm + 0.57 + 0.6 + 0.4 + 0.31               # D's via stack
    stack(top, xv, yd)
    box(top, "m5", xv - 0.31, yd - 0.31, xv + 0.31, yd + 0.31)
    box(top, "topvia1", xv - 0.21, yd - 0.21, xv + 0.21, yd + 0.21)
    # 1.14 x 1.14 um is 1.2996 um2, under MIM.f's 1.30 um2; LVS takes 1.145 um within its 1%.
    place(top, pcell(ly, "cmim", {"w": "1.14u", "l": "1.145u"}), xm - 0.57, yd - 0.57)
    box(top, "tm1", xm - 0.63, yd - 0.82, xv + 0.63, yd + 0.82)

    # VB: the well tap up to the MIM's bottom plate
    stack(top, ax, ay - 1.2)
    box(top, "m5", xm - 1.17, ay - 1.5, xm + 1.17, yd + 1.175)
    return ax, ay, ws, sp, gy


# subtractor

def subtractor(ly):
    top = ly.create_cell("subtractor")
    ng, pitch, lg, wr, hr = 4, 20.38, 20.0, 81.82, 0.75
    # Two blocks of eleven rows, M1's row in the middle of each: levels A..D run left to right
    # in the lower block, E..H right to left in the upper one, so the fold node sits at the right.
    half = ["diode"] * 5 + ["m1"] + ["diode"] * 5
    kinds = ["dummy"] + half + half + ["dummy"]
    block = [0] + [1] * 11 + [2] * 11 + [0]
    ys, y = [], 0.0
    for i, kind in enumerate(kinds):
        ys.append(y)
        nxt = kinds[i + 1] if i + 1 < len(kinds) else None
        y += hr + (0.9 if "dummy" in (kind, nxt) else 0.3)
    y_lo, y_hi = ys[1], ys[-2] + hr
    xc = [0.15 + pitch * k for k in range(ng + 1)]
    gx = [0.34 + pitch * k for k in range(ng)]
    m1a, m1b = (i for i, kind in enumerate(kinds) if kind == "m1")
    diodes = {b: [i for i, k in enumerate(kinds) if k == "diode" and block[i] == b] for b in (1, 2)}

    # rows of four series gates
    for yr in ys:
        place(top, pcell(ly, "pmosHV", {"w": "%gu" % (ng * hr), "l": "%gu" % lg, "ng": ng}), 0, yr)
    box(top, "psd", -0.18, ys[0] - 0.4, wr + 0.18, ys[-1] + hr + 0.4)

    # VGS1 gates: one poly column a gate position, contacted in both dummy gaps
    for g in gx:
        box(top, "poly", g, y_lo - 0.48, g + lg, y_hi + 0.48)
        for x in (g + 5.0, g + 15.0):
            polycon(top, x, y_lo - 0.33)
            polycon(top, x, y_hi + 0.33)
    box(top, "m1", 0.45, y_lo - 0.48, gx[-1] + lg, y_lo - 0.18)    # on VGS1 through the poly
    box(top, "m1", xc[0] - 0.08, y_hi + 0.18, gx[-1] + lg, y_hi + 0.48)
    box(top, "m1", xc[0] - 0.08, y_hi, xc[0] + 0.08, y_hi + 0.18)

    # inner nodes on Metal2, one column a diffusion strip and block, skipping M1's rows
    # lower block: VDDA, NPA..NPC, NPD; upper block: VGS1, NPG..NPE, NPD
    for b, k0 in ((1, 1), (2, 0)):
        rows = diodes[b]
        for k in range(k0, ng):
            for i in rows:
                via1(top, xc[k], ys[i] + hr / 2)
            lo, hi = ys[rows[0]] + hr / 2 - 0.245, ys[rows[-1]] + hr / 2 + 0.245
            if k > 0:
                wire(top, "m2", xc[k], lo, xc[k], hi, 0.3)
                continue
            # VGS1 steps off D's strip, onto its own gate
            yl, yh, xj = ys[m1b - 1] + hr / 2, ys[m1b + 1] + hr / 2, xc[0] + 0.6
            wire(top, "m2", xc[0], lo, xc[0], yl + 0.15, 0.3)
            wire(top, "m2", xc[0], yh - 0.15, xc[0], hi, 0.3)
            wire(top, "m2", xc[0] - 0.15, yl, xj + 0.15, yl, 0.3)
            wire(top, "m2", xc[0] - 0.15, yh, xj + 0.15, yh, 0.3)
            wire(top, "m2", xj, yl, xj, yh, 0.3)
    wire(top, "m2", xc[ng], ys[1] + hr / 2 - 0.245, xc[ng], ys[-2] + hr / 2 + 0.245, 0.3)
    for i in diodes[1] + diodes[2]:
        via1(top, xc[ng], ys[i] + hr / 2)

    # N4 from M1's lower row to its upper one, beside the NPD column
    xn = xc[ng] + 0.6
    for i in (m1a, m1b):
        box(top, "m1", xc[ng] - 0.08, ys[i] + 0.18, xn + 0.145, ys[i] + 0.57)
        via1(top, xn, ys[i] + hr / 2, m1=False)
    wire(top, "m2", xn, ys[m1a] + hr / 2 - 0.245, xn, ys[m1b] + hr / 2 + 0.245, 0.3)

    # dummy rows: every gate and diffusion on VDDA, with an ntap row outside
    xr = xc[ng] + 1.0
    for yr, s in ((ys[0], -1), (ys[-1] + hr, 1)):
        for g in gx:
            box(top, "poly", g, yr, g + lg, yr + s * 0.42)
            for x in (g + 5.0, g + 15.0):
                polycon(top, x, yr + s * 0.27)
        box(top, "m1", xc[0] - 0.08, yr - s * 0.05, xr + 0.4, yr + s * 0.7)
        place(top, pcell(ly, "ntap1", {"w": "%gu" % wr, "l": "1u"}), 0, yr + s * 0.6 - (1.0 if s < 0 else 0))
    # VDDA: the lower block's sources at the left, both dummy rows joined at the right
    box(top, "m1", -0.3, ys[0] - 0.7, xc[0] + 0.08, ys[11] + hr)
    box(top, "m1", xr, ys[0] - 0.7, xr + 0.4, ys[-1] + hr + 0.7)
    y_nw0, y_nw1 = ys[0] - 1.6 - 0.7, ys[-1] + hr + 1.6 + 0.7
    for lay in ("nwell", "tgo"):
        box(top, lay, -0.7, y_nw0, wr + 0.7, y_nw1)

    # switches, D and C_D, out to M1's drain
    yd = ys[m1b] + hr / 2                           # D's line from M1's upper row
    ax, ay, ws, sp, gy = switch_pair(ly, top, yd, xc[0])

    # ports
    port(top, "m1", "VDDA", 2.0, ys[0] - 1.5, 6.0, ys[0] - 0.7, draw=False)
    port(top, "m2", "VGS1", xc[0] - 0.15, ys[20], xc[0] + 0.15, ys[20] + hr, draw=False)
    port(top, "m1", "VB", ax - 0.42, ay - 1.67, ax + 0.42, ay - 0.73, draw=False)
    port(top, "m1", "IN", ax, ay + 2 * sp + 0.07, ax + ws, ay + 2 * sp + 0.37)
    port(top, "m1", "PH", ax - 0.6, gy[0] - 0.13, ax - 0.18, gy[0] + 0.13, draw=False)
    port(top, "m1", "PHB", ax - 0.6, gy[1] - 0.13, ax - 0.18, gy[1] + 0.13, draw=False)
    return top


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


def trim_dac(ly):
    top = ly.create_cell("trim_dac")
    rows = row_order()
    pitch, fp = 0.75, 10.38                        # Gat.b1 sets the row pitch, not Act.b
    # Each row is split after its second gate, where a substrate tie runs up the array: the
    # ring alone is over 20 um from the middle 14 um of each row (LU.b).
    act_sp, tie_w = 0.30, 0.30                      # pSD.d 0.18 past the tap's pSD; Cnt.c
    split = 0.34 + fp + 10.0 + 0.34                 # right end of the left part's diffusion
    dx = split + act_sp + tie_w + act_sp - 2 * fp   # the right part's shift
    xt = split + act_sp + tie_w / 2                 # the tie's centre
    xs = [0.07 + fp * k + (dx if k > 2 else 0) for k in range(6)]  # left edges of the strips
    xr = xs[2] + dx                                 # strip 2's right part
    gx = [0.34 + fp * k + (dx if k >= 2 else 0) for k in range(5)]  # left edges of the gates
    top_y = (len(rows) - 1) * pitch + 0.5
    ybot, ytop = -1.4, top_y + 0.9                  # dummy rows
    inner = ["R", "F", "4", "3", "2", "1"]          # bit 0 has one row: no inner buses
    nets_e = ["VGS1", "IREF", "N4E", "N3E", "N2E", "N1E", "N0E"]
    e_net = {"R": "IREF", "F": "VGS1", "4": "N4E", "3": "N3E", "2": "N2E", "1": "N1E", "0": "N0E"}

    def bus_x(k, j):
        return xs[k] - 0.6 - 0.5 * j

    # rows of five series gates in two parts, dummies at both ends
    left = pcell(ly, "nmosHV", {"w": "1u", "l": "10u", "ng": 2})
    right = pcell(ly, "nmosHV", {"w": "1.5u", "l": "10u", "ng": 3})
    for y in [r * pitch for r in range(len(rows))] + [ybot, ytop]:
        place(top, left, 0, y)
        place(top, right, 2 * fp + dx, y)
    box(top, "tgo", -0.27, ybot - 0.86, 52.47 + dx, ytop + 1.36)

    # substrate tie between the parts; its Metal1 meets both dummy rows' bars
    tie = pcell(ly, "ptap1", {"w": "%gu" % tie_w, "l": "%.3fu" % (ytop + 0.5 - ybot)})
    place(top, tie, xt - tie_w / 2, ybot)

    # strip 2's parts joined on Metal2 over the tie
    def jumper(y, m1=True):
        via1(top, xs[2] + 0.08, y, m1=m1, m2=False)
        via1(top, xr + 0.08, y, m1=m1, m2=False)
        wire(top, "m2", xs[2] - 0.065, y, xr + 0.225, y, 0.26)

    # IREF gates
    # The PCells' poly overlaps from row to row, so each gate position is one column,
    # contacted below and above the mirrors.
    for g in gx:
        box(top, "poly", g, -0.52, g + 10.0, 0)
        box(top, "poly", g, top_y, g + 10.0, top_y + 0.52)
        polycons(top, g + 0.25, g + 9.75, -0.37)
        polycons(top, g + 0.25, g + 9.75, top_y + 0.37)
    # The lines break at the tie, whose Metal1 runs through, and join again on Metal2.
    for y in (-0.37, top_y + 0.37):
        wire(top, "m1", 0.5, y, xt - 0.26, y, 0.26)
        wire(top, "m1", xt + 0.26, y, gx[4] + 10.0, y, 0.26)
        jumper(y, m1=False)
        via1(top, bus_x(5, 1), y, m1=False, m2=False)
    port(top, "m1", "IREF", 0.5, -0.5, 4.0, -0.24)

    # dummies: every diffusion and the gate on VSS
    for yd, yc in ((ybot, ybot - 0.37), (ytop, ytop + 0.87)):
        for g in gx:
            if yc < yd:
                box(top, "poly", g, yc - 0.15, g + 10.0, yd)
            else:
                box(top, "poly", g, yd + 0.5, g + 10.0, yc + 0.15)
            polycons(top, g + 0.25, g + 9.75, yc)
        box(top, "m1", -1.52, min(yd, yc - 0.13), 53.92 + dx, max(yd + 0.5, yc + 0.13))

    # jogs and Via1 from each strip to its owner's bus
    span = {}
    for r, o in enumerate(rows):
        y = r * pitch + 0.25
        for k in range(1, 6):
            if k < 5 and o == "0":
                # an unwired strip alone is under the minimum Metal1 area
                wire(top, "m1", xs[k] - 0.3, y, xs[k] + 0.16, y, 0.26)
                continue
            j = nets_e.index(e_net[o]) if k == 5 else inner.index(o)
            x = bus_x(k, j)
            wire(top, "m1", x - 0.145, y, xs[k] + 0.16, y, 0.26)
            via1(top, x, y, m1=False, m2=False)
            lo, hi = span.get((k, j), (y, y))
            span[(k, j)] = (min(lo, y), max(hi, y))
        jumper(y)

    # inner-node buses on Metal2, one per owner and diffusion
    for (k, j), (lo, hi) in span.items():
        if k < 5:
            wire(top, "m2", bus_x(k, j), lo - 0.145, bus_x(k, j), hi + 0.145, 0.26)

    # bit switches above the array
    # The bit buses fan out to them on Metal2: a bus further left turns lower and feeds a
    # switch further left, so no two cross.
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
        via1(top, x + 0.15, ysw + 0.5, m1=False, m2=False)
        box(top, "m1", x + 0.925, ysw + 0.355, x + 1.135, ysw + 0.645)
        via1(top, x + 1.03, ysw + 0.5, m1=False, m2=False)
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

    # substrate ring on VSS, and the sources' rail
    x0, x1, y0, y1 = -1.6, 53.0 + dx, ybot - 2.2, ysw + 1.9
    ring(ly, top, "ptap1", x0, x1, y0, y1)
    box(top, "m1", -1.52, y0 + 0.08, 0.23, y1 + 0.92)
    port(top, "m1", "VSS", x0 + 0.08, y0 + 0.08, x1 + 0.92, y0 + 0.92)

    # n-well guard ring on VDDA
    x0, x1, y0, y1 = x0 - 2.24, x1 + 2.24, y0 - 2.24, y1 + 2.24
    ring(ly, top, "ntap1", x0, x1, y0, y1)
    port(top, "m1", "VDDA", x0 + 0.08, y0 + 0.08, x1 + 0.92, y0 + 0.92)
    return top


# level shifter

def level_shifter(ly):
    top = ly.create_cell("level_shifter")
    yn, yp, t_ab, t_ba = 1.6, 5.5, 3.6, 4.3

    # two halves, mirror images about x = 0: PH side at x < 0, PHB side at x > 0
    for s in (-1, 1):
        def b(lay, u1, y1, u2, y2):
            box(top, lay, s * u1, y1, s * u2, y2)

        def dev(name, w, l, u0, y0):
            place(top, pcell(ly, name, {"w": w, "l": l, "ng": 1}), s * u0, y0, mirror=s < 0)

        # lv inverter (inv2 at the left, inv1 at the right)
        dev("nmos", "0.5u", "0.13u", 0.905, -1.5)
        dev("pmos", "1u", "0.13u", 0.905, -3.2)
        b("poly", 1.245, -2.2, 1.375, -1.5)
        b("poly", 0.55, -2.0, 1.375, -1.7)
        b("cont", 0.67, -1.93, 0.83, -1.77)
        b("m1", 0.55, -1.98, 1.0, -1.72)
        b("m1", 1.485, -2.2, 1.645, -1.0)
        b("m1", 0.975, -1.0, 1.135, -0.47)
        b("m1", 0.975, -3.73, 1.135, -3.2)
        via1(top, s * 1.565, -1.85)

        # hv input device (gate from the inverter on Metal2, drain ph_n / phb_n)
        dev("nmosHV", "1.5u", "0.45u", 1.0, yn)
        b("poly", 1.34, yn - 0.39, 1.79, yn)
        b("cont", 1.485, yn - 0.32, 1.645, yn - 0.16)
        via1(top, s * 1.565, yn - 0.24)
        b("m2", 1.415, -1.85, 1.715, yn - 0.24)
        b("m1", 1.07, 0.47, 1.23, yn)

        # driver nmos and pmos, gates joined in poly, output PH / PHB
        dev("nmosHV", "0.3u", "2u", 4.4, yn)
        dev("pmosHV", "0.6u", "0.4u", 6.0, yp)
        b("poly", 4.74, yn + 0.3, 6.74, yn + 0.85)
        b("poly", 6.34, yn + 0.85, 6.74, yp)
        b("cont", 5.42, yn + 0.62, 5.58, yn + 0.78)
        b("m1", 6.85, yn, 7.01, yp + 0.6)
        b("m1", 4.47, 0.47, 4.63, yn)
        b("m1", 6.07, yp + 0.6, 6.23, 7.03)

        # cross-coupled load, drain on the ph_n / phb_n node
        dev("pmosHV", "0.3u", "3u", 1.0, yp)
        b("m1", 1.07, yp + 0.3, 1.23, 7.03)
        b("poly", 1.34, yp - 0.5, 2.0, yp)
        b("cont", 1.52, yp - 0.38, 1.68, yp - 0.22)
        b("m1", 1.9, yn + 0.57, 5.63, yn + 0.83)
        b("m1", 4.45, yn + 0.57, 4.61, yp)

    # ph_n to the PHB side's load gate and phb_n back, one Metal2 track each
    # Both gate risers start at the lower track, so each net crosses the other once.
    for s, t in ((-1, t_ab), (1, t_ba)):
        via1(top, s * 4.53, t)
        via1(top, -s * 1.6, t)
        wire(top, "m2", s * 4.53, t, -s * 1.6, t, 0.3)
        box(top, "m1", -s * 1.45, t_ab - 0.195, -s * 1.75, yp - 0.1)

    # pulse_inv from inv1 at the right to inv2 at the left
    via1(top, 1.565, -2.7)
    via1(top, -0.75, -1.85, m1=False)
    wire(top, "m2", 1.565, -2.7, -0.9, -2.7, 0.3)
    wire(top, "m2", -0.75, -2.7, -0.75, -1.85, 0.3)

    # rails: VSS ptap in the middle, VDDA ntap on top, VDDL ntap at the bottom
    place(top, pcell(ly, "ptap1", {"w": "16u", "l": "1u"}), -8.0, -0.5)
    place(top, pcell(ly, "ntap1", {"w": "14u", "l": "1u"}), -7.0, 7.0)
    place(top, pcell(ly, "ntap1", {"w": "4u", "l": "1u"}), -2.0, -4.7)
    box(top, "nwell", -7.8, yp - 0.62, 7.8, 8.7)
    box(top, "tgo", -8.4, yn - 0.52, 8.4, 8.7)
    box(top, "nwell", -2.4, -5.0, 2.4, -1.85)

    # ports
    port(top, "m1", "VSS", -7.0, -0.4, -5.0, 0.4, draw=False)
    port(top, "m1", "VDDA", -6.0, 7.1, -4.0, 7.9, draw=False)
    port(top, "m1", "VDDL", -1.5, -4.6, -0.5, -3.8, draw=False)
    port(top, "m1", "PULSE", 0.55, -1.98, 1.0, -1.72, draw=False)
    port(top, "m1", "PH", -7.01, yn + 0.5, -6.85, yp - 0.5, draw=False)
    port(top, "m1", "PHB", 6.85, yn + 0.5, 7.01, yp - 0.5, draw=False)
    return top


def snapshot(gds, png, size=600):
    """PNG of a drawn cell with the kit's layer colours, its longer side size pixels."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        if (lp.source_layer, lp.source_datatype) in ((44, 0), (51, 0), (63, 0), (14, 0), (5, 2)):
            lp.visible = False
        it.next()
    view.max_hier()
    view.zoom_fit()
    bbox = view.active_cellview().cell.dbbox()
    scale = size / max(bbox.width(), bbox.height())
    view.save_image(png, int(bbox.width() * scale) + 20, int(bbox.height() * scale) + 20)


def write(ly, top, out, script, junctions=None):
    """The cell's GDS and, beside it, its wells' junctions as SPICE lines; gives the GDS path."""
    gds = os.path.join(out, top.name + ".gds")
    ly.write(gds)
    lines = JUNCTIONS.get(top.name, []) if junctions is None else junctions
    with open(os.path.join(out, top.name + ".wells"), "w") as wells:
        wells.write(f"* junctions of the wells of {top.name} tied to signal nets, written by "
                    f"{script} from the drawing\n")
        wells.writelines(line + "\n" for line in lines)
    return gds


def main(out, png_dir=None):
    import ctia_bias_cell
    import ctia_cell
    import sample_hold_cell
    os.makedirs(out, exist_ok=True)
    for draw in (subtractor, trim_dac, level_shifter, ctia_bias_cell.draw, ctia_cell.draw,
                 sample_hold_cell.draw):
        ly = db.Layout()
        ly.dbu = 0.001
        top = draw(ly)
        gds = write(ly, top, out, "layout/draw_core.py")
        if png_dir:
            snapshot(gds, os.path.join(png_dir, "layout_" + top.name + ".png"))


# usage: draw_core.py GDS_DIR [PNG_DIR]
# The cells' own modules import this one by name, so main runs in that one copy of it.
if __name__ == "__main__":
    import draw_core
    draw_core.main(*(sys.argv[1:3] if len(sys.argv) > 1 else ["build/gds"]))
