# Subtractor and level shifter layout

import os
import sys

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [KIT, KIT + "/pycell4klayout-api/source/python"]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "activ": (1, 0), "psd": (14, 0), "poly": (5, 0), "cont": (6, 0),
    "m1": (8, 0), "m1pin": (8, 2), "via1": (19, 0), "m2": (10, 0), "m2pin": (10, 2),
    "nwell": (31, 0), "tgo": (44, 0),
}


# shared helpers

def box(cell, layer, x1, y1, x2, y2):
    li = cell.layout().layer(*LAYERS[layer])
    cell.shapes(li).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(top, name, params, x, y, mirror=False):
    """Place one kit PCell with its origin at (x, y); mirror flips it about the y axis."""
    cell = top.layout().create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(2 if mirror else 0, mirror, x, y)))
    return cell


def wire(cell, layer, x1, y1, x2, y2, w):
    """Straight wire of width w between two points on one axis."""
    if x1 == x2:
        box(cell, layer, x1 - w / 2, y1, x2 + w / 2, y2)
    else:
        box(cell, layer, x1, y1 - w / 2, x2, y2 + w / 2)


def via1(cell, x, y, m1=True):
    """Via1 with its Metal2 pad; m1=False where drawn Metal1 already encloses it."""
    box(cell, "via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if m1:
        box(cell, "m1", x - 0.145, y - 0.195, x + 0.145, y + 0.195)
    box(cell, "m2", x - 0.15, y - 0.245, x + 0.15, y + 0.245)


def polycon(cell, x, y):
    """Contact on poly that is already drawn under (x, y), with its Metal1 pad."""
    box(cell, "cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, "m1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)


def port(cell, layer, text, x1, y1, x2, y2):
    li = cell.layout().layer(*LAYERS[layer])
    b = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(li).insert(b)
    cell.shapes(li).insert(db.DText(text, db.DTrans(b.center().x, b.center().y)))


# subtractor

def subtractor(ly):
    top = ly.create_cell("subtractor")
    pitch, lg, wr, hr = 10.38, 10.0, 83.34, 1.5
    kinds = ["dummy"] + ["diode"] * 5 + ["m1"] + ["diode"] * 5 + ["dummy"]
    ys, y = [], 0.0
    for i, kind in enumerate(kinds):
        ys.append(y)
        nxt = kinds[i + 1] if i + 1 < len(kinds) else None
        y += hr + (0.9 if "dummy" in (kind, nxt) else 0.6)
    y_lo, y_hi = ys[1], ys[-2] + hr
    xc = [0.15 + pitch * k for k in range(9)]
    gx = [0.34 + pitch * (k - 1) for k in range(1, 9)]

    # rows of eight series gates
    for yr in ys:
        place(top, "pmosHV", {"w": "12u", "l": "10u", "ng": 8}, 0, yr)
    box(top, "psd", -0.18, ys[0] - 0.4, wr + 0.18, ys[-1] + hr + 0.4)

    # VGS1 gates: one poly column a gate position, contacted in both dummy gaps
    for g in gx:
        box(top, "poly", g, y_lo - 0.48, g + lg, y_hi + 0.48)
        for x in (g + 2.5, g + 7.5):
            polycon(top, x, y_lo - 0.33)
            polycon(top, x, y_hi + 0.33)
    for yb, ys8 in ((y_lo - 0.48, y_lo), (y_hi + 0.48, y_hi)):
        box(top, "m1", 0.45, yb, xc[8] + 0.08, yb + (0.3 if yb < ys8 else -0.3))
        box(top, "m1", xc[8] - 0.08, yb, xc[8] + 0.08, ys8)

    # inner nodes NPA..NPG and the diode's drain VGS1 on Metal2, skipping M1's row
    for k in range(1, 9):
        wire(top, "m2", xc[k], y_lo, xc[k], y_hi, 0.3)
        for yr, kind in zip(ys, kinds):
            if kind == "diode":
                via1(top, xc[k], yr + hr / 2)

    # dummy rows: every gate and diffusion on VDDA, with an ntap row outside
    for yr, s in ((ys[0], -1), (ys[-1] + hr, 1)):
        for g in gx:
            box(top, "poly", g, yr, g + lg, yr + s * 0.42)
            for x in (g + 2.5, g + 7.5):
                polycon(top, x, yr + s * 0.27)
        box(top, "m1", xc[0] - 0.08, yr - s * 0.05, xc[8] + 0.08, yr + s * 0.7)
        place(top, "ntap1", {"w": "83.34u", "l": "1u"}, 0, yr + s * 0.6 - (1.0 if s < 0 else 0))
    box(top, "m1", -0.3, ys[0] - 0.7, xc[0] + 0.08, ys[-1] + hr + 0.7)
    y_nw0, y_nw1 = ys[0] - 1.6 - 0.7, ys[-1] + hr + 1.6 + 0.7
    for lay in ("nwell", "tgo"):
        box(top, lay, -0.7, y_nw0, wr + 0.7, y_nw1)

    # switches M2 (IN, PHB) and M3 (VB, PH) sharing drain D, in a well tied to D
    ym = ys[6]
    sx, sy = wr + 0.7 + 4.0 + 0.7, ym + 1.6
    place(top, "pmosHV", {"w": "2u", "l": "0.5u", "ng": 2}, sx, sy)
    place(top, "ntap1", {"w": "2u", "l": "1u"}, sx + 0.03, ym - 0.5)
    box(top, "m1", xc[8] - 0.08, ym - 0.1, sx + 1.0, ym + 0.4)
    box(top, "m1", sx + 0.95, ym + 0.4, sx + 1.11, sy)
    for g in (0.34, 1.22):
        box(top, "poly", sx + g, sy + 1.0, sx + g + 0.5, sy + 1.46)
        box(top, "cont", sx + g + 0.17, sy + 1.23, sx + g + 0.33, sy + 1.39)
        box(top, "m1", sx + g + 0.12, sy + 1.18, sx + g + 0.38, sy + 1.6)
    for lay in ("nwell", "tgo"):
        box(top, lay, sx - 0.7, ym - 0.5 - 0.7, sx + 2.06 + 0.7, sy + 1.0 + 0.7)

    # ports
    port(top, "m1pin", "VDDA", 2.0, ys[0] - 1.5, 6.0, ys[0] - 0.7)
    port(top, "m2pin", "VGS1", xc[8] - 0.15, ys[3], xc[8] + 0.15, ys[3] + hr)
    port(top, "m1pin", "IN", sx + 0.07, sy, sx + 0.23, sy + 1.0)
    port(top, "m1pin", "VB", sx + 1.83, sy, sx + 1.99, sy + 1.0)
    port(top, "m1pin", "PHB", sx + 0.46, sy + 1.18, sx + 0.72, sy + 1.6)
    port(top, "m1pin", "PH", sx + 1.34, sy + 1.18, sx + 1.6, sy + 1.6)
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
            place(top, name, {"w": w, "l": l, "ng": 1}, s * u0, y0, mirror=s < 0)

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
    for s, t in ((-1, t_ab), (1, t_ba)):
        via1(top, s * 4.53, t)
        via1(top, -s * 1.6, t)
        wire(top, "m2", s * 4.53, t, -s * 1.6, t, 0.3)
        box(top, "m1", -s * 1.45, t - 0.195, -s * 1.75, yp - 0.1)

    # pulse_inv from inv1 at the right to inv2 at the left
    via1(top, 1.565, -2.7)
    via1(top, -0.75, -1.85, m1=False)
    wire(top, "m2", 1.565, -2.7, -0.9, -2.7, 0.3)
    wire(top, "m2", -0.75, -2.7, -0.75, -1.85, 0.3)

    # rails: VSS ptap in the middle, VDDA ntap on top, VDDL ntap at the bottom
    place(top, "ptap1", {"w": "16u", "l": "1u"}, -8.0, -0.5)
    place(top, "ntap1", {"w": "14u", "l": "1u"}, -7.0, 7.0)
    place(top, "ntap1", {"w": "4u", "l": "1u"}, -2.0, -4.7)
    box(top, "nwell", -7.8, yp - 0.62, 7.8, 8.7)
    box(top, "tgo", -8.4, yn - 0.52, 8.4, 8.7)
    box(top, "nwell", -2.4, -5.0, 2.4, -1.85)

    # ports
    port(top, "m1pin", "VSS", -7.0, -0.4, -5.0, 0.4)
    port(top, "m1pin", "VDDA", -6.0, 7.1, -4.0, 7.9)
    port(top, "m1pin", "VDDL", -1.5, -4.6, -0.5, -3.8)
    port(top, "m1pin", "PULSE", 0.55, -1.98, 1.0, -1.72)
    port(top, "m1pin", "PH", -7.01, yn + 0.5, -6.85, yp - 0.5)
    port(top, "m1pin", "PHB", 6.85, yn + 0.5, 7.01, yp - 0.5)
    return top


def snapshot(gds, png, width=600):
    """PNG of a drawn cell with the kit's layer colours."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.max_hier()
    view.zoom_fit()
    bbox = view.active_cellview().cell.dbbox()
    view.save_image(png, width, int(width * bbox.height() / bbox.width()) + 20)


def main(out, png_dir=None):
    os.makedirs(out, exist_ok=True)
    for draw in (subtractor, level_shifter):
        ly = db.Layout()
        ly.dbu = 0.001
        top = draw(ly)
        gds = os.path.join(out, top.name + ".gds")
        ly.write(gds)
        if png_dir:
            snapshot(gds, os.path.join(png_dir, "layout_" + top.name + ".png"))


# usage: draw_core.py GDS_DIR [PNG_DIR]
if __name__ == "__main__":
    main(*(sys.argv[1:3] if len(sys.argv) > 1 else ["build/gds"]))
