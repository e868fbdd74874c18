# Pixel tile layout

import os
import sys

import draw_core
import ctia_cell
import packet_source_cell
import sample_hold_select_cell
from draw_core import box, place, wire, via1, db

# The column runs along y. Its shared lines cross the tile at the left on Metal3, VSS and VDDA
# over the cells' left edge on Metal4; the per-pixel ports leave at the right edge, where the
# logic stands. Bottom band: the row driver beside the bus, then the S/H mirrored, its select
# facing the driver. Above a band of Metal2 tracks: the CTIA, and right of it the packet source
# mirrored, its switches at the far end, under the Metal5 track that takes IN from Cf's plate
# to the edge. The packet path's shifter sits under the source. All x and y in um.
BUS = [("READ", "m3", 2.0), ("SAMPLE", "m3", 1.0), ("SAMPLEB", "m3", 1.0), ("RST", "m3", 1.0),
       ("VDDL", "m3", 1.0), ("VGS1", "m3", 1.0), ("VDDM", "m3", 2.0), ("VREF", "m3", 2.0),
       ("NBIAS", "m3", 1.0), ("NCAS", "m3", 1.0), ("PCAS", "m3", 1.0)]
X0 = 23.0                           # cells' left edge
XJ = X0 - 0.3                       # Metal2 to Metal3 past the bus
RAILS = [("VSS", "m4", 4.0, X0 + 0.5), ("VDDA", "m4", 4.0, X0 + 5.1)]
PITCH = 69.6                        # S/H band, track band and CTIA, 1 um kept at each edge
WIDTH = X0 + 74.5
Y_CTIA = 22.5                       # CTIA's origin
SH_X, SH_Y = X0 + 73.11, 3.9        # S/H-select's origin, mirrored
LSR = (X0 + 8.4, 6.0)               # row driver's origin
LSP = (X0 + 62.5, 26.0)             # packet shifter's origin
PS_X, PS_Y = X0 + 64.93, 39.3       # packet source's origin, mirrored
# tracks under the CTIA, Metal2
# NBIAS lies at the bottom with VDDL between it and the switching tracks: beside SAMPLEB and RST
# it took 11 fF a tile from their edges, and sixteen tiles kicked the column's NBIAS by 60 mV.
T_NBIAS, T_VDDL, T_SAMPLE, T_SAMPLEB, T_RST = 18.8, 19.5, 20.2, 20.9, 21.6
T_VOUT = 20.2                       # VOUT on Metal4, from the CTIA down and out to the edge
PIN = {"m1": (8, 2), "m2": (10, 2), "m3": (30, 2), "m4": (50, 2), "m5": (67, 2)}


def lines():
    """Pitch and each shared line's x (centre), width and metal, for the column's assembly."""
    out, x = {}, 0.5
    for net, metal, w in BUS:
        out[net] = (x + w / 2, w, metal)
        x += w + 0.6
    for net, metal, w, x1 in RAILS:
        out[net] = (x1 + w / 2, w, metal)
    return PITCH, out


def cut(cell, layer, x, y):
    box(cell, layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via(cell, x, y, lo, hi, pad=True):
    """Vias from metal lo to metal hi at (x, y), with 0.4 um pads on the metals between and at
    both ends but Metal1, where via1 keeps its own pad (none on a bar that encloses it)."""
    cuts = {1: "via1", 2: "via2", 3: "via3", 4: "via4"}
    for k in range(lo, hi):
        if k == 1:
            via1(cell, x, y, m1=pad, m2=False)
        else:
            cut(cell, cuts[k], x, y)
    for k in range(max(lo, 2), hi + 1):
        box(cell, "m%d" % k, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def label(cell, metal, text, x1, y1, x2, y2):
    li = cell.layout().layer(*PIN[metal])
    b = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(li).insert(b)
    cell.shapes(li).insert(db.DText(text, db.DTrans(b.center().x, b.center().y)))


def ports(cell):
    """Each port label of a drawn cell: its text, metal and box."""
    out = {}
    ly = cell.layout()
    for metal, (layer, dt) in PIN.items():
        li = ly.find_layer(layer, dt)
        if li is None:
            continue
        boxes = [s.dbox for s in cell.shapes(li).each() if s.is_box()]
        for s in cell.shapes(li).each():
            if s.is_text():
                p = db.DPoint(s.dtext.x, s.dtext.y)
                out[s.text_string] = (metal, next(b for b in boxes if b.contains(p)))
    return out


def stub(cell, x1, x2, y, w=0.3):
    """Metal2 track from x1 to x2 at y."""
    wire(cell, "m2", min(x1, x2) - 0.15, y, max(x1, x2) + 0.15, y, w)


def edge_input(cell, net, x, y):
    """A shifter's input pad up to Metal3 and out to the right edge, labelled there."""
    via1(cell, x, y, m1=False)
    via(cell, x, y, 2, 3)
    wire(cell, "m3", x - 0.2, y, WIDTH, y, 0.4)
    label(cell, "m3", net, WIDTH - 0.6, y - 0.2, WIDTH, y + 0.2)


def draw(ly):
    top = ly.create_cell("pixel")
    pitch, xs = lines()

    # cells
    ctia = ctia_cell.draw(ly)
    shs = sample_hold_select_cell.draw(ly)
    ps = packet_source_cell.draw(ly)
    ls = draw_core.level_shifter(ly)
    cb = ctia.dbbox()
    cx, cy = X0 - cb.left, Y_CTIA
    place(top, ctia, cx, cy)
    place(top, shs, SH_X, SH_Y, mirror=True)
    place(top, ls, *LSR)
    place(top, ls, *LSP)
    place(top, ps, PS_X, PS_Y, mirror=True)
    cp = {net: (m, b.moved(db.DVector(cx, cy))) for net, (m, b) in ports(ctia).items()}

    def sh(x, y):
        return SH_X - x, SH_Y + y

    def lsr(x, y):
        return LSR[0] + x, LSR[1] + y

    def lsp(x, y):
        return LSP[0] + x, LSP[1] + y

    def src(x, y):
        return PS_X - x, PS_Y + y

    # shared lines, bottom edge to top edge
    for net, (x, w, metal) in xs.items():
        box(top, metal, x - w / 2, 0, x + w / 2, pitch)
        label(top, metal, net, x - w / 2, 0, x + w / 2, 0.5)

    def tap(net, y, x2, lo=2):
        """From a bus line at height y, on Metal2 to x2."""
        x = xs[net][0]
        via(top, x, y, lo, 3)
        stub(top, x, x2, y)

    # CTIA's bias and reference, by its labels, each on a Metal2 track from the bus
    for net in ("NBIAS", "VREF", "NCAS", "PCAS"):
        b = cp[net][1]
        x, y = b.center().x, b.center().y
        tap(net, y, x)
        via1(top, x, y, m1=False)

    # CTIA's rails, stacked down from the Metal4 lines
    b = cp["VSS"][1]
    via(top, xs["VSS"][0], b.center().y, 1, 4)
    b = cp["VDDA"][1]
    via(top, xs["VDDA"][0], b.center().y, 1, 4)

    # RST: a track under the CTIA, up to its label from below
    b = cp["RST"][1]
    xr, yr = b.center().x, b.center().y
    tap("RST", T_RST, xr)
    wire(top, "m2", xr, T_RST - 0.15, xr, yr, 0.3)
    via1(top, xr, yr, m1=False)

    # VOUT: from its label up to Metal4, down beside the CTIA's IN stack to the track under it,
    # to the S/H's input and out to the edge
    b = cp["VOUT"][1]
    xo, yo = b.center().x, b.center().y
    xv = xo - 0.8
    via(top, xo, yo, 2, 4)
    wire(top, "m4", xv - 0.2, yo, xo + 0.2, yo, 0.4)
    wire(top, "m4", xv, T_VOUT - 0.2, xv, yo + 0.2, 0.4)
    x_vin, y_vin = sh(sample_hold_select_cell.XF + 1.53, 10.42)
    wire(top, "m4", xv - 0.2, T_VOUT, WIDTH, T_VOUT, 0.4)
    wire(top, "m4", x_vin, y_vin - 0.2, x_vin, T_VOUT, 0.4)
    via(top, x_vin, y_vin, 1, 4, pad=False)
    label(top, "m4", "VOUT", WIDTH - 0.6, T_VOUT - 0.2, WIDTH, T_VOUT + 0.2)

    # IN: Cf's bottom plate out along Metal5 over the packet source to the edge
    plate = next(i for i in ctia.each_inst() if i.cell.name.startswith("cmim")).dbbox()
    plate = plate.moved(db.DVector(cx, cy))
    x_in, y_in = src(-3.37, 11.675)
    wire(top, "m5", plate.right - 0.5, y_in, WIDTH, y_in, 0.6)
    label(top, "m5", "IN", WIDTH - 0.6, y_in - 0.3, WIDTH, y_in + 0.3)

    # S/H: SAMPLE, SAMPLEB and NBIAS down from the track band onto its own tracks
    from sample_hold_cell import TRACK_Y
    for net, t, xl in (("SAMPLE", T_SAMPLE, 26.0), ("SAMPLEB", T_SAMPLEB, 27.0), ("NBIAS", T_NBIAS, 28.0)):
        x, y = sh(xl, TRACK_Y[net])
        tap(net, t, x)
        via(top, x, t, 2, 3)
        wire(top, "m3", x, y - 0.2, x, t + 0.2, 0.4)
        via(top, x, y, 2, 3)

    # S/H rails: VSS on Metal3 under the driver, VDDA on Metal4 over it
    x, y = sh(54.1, -1.8)
    via(top, xs["VSS"][0], y, 3, 4)
    wire(top, "m3", xs["VSS"][0], y, x + 0.2, y, 0.4)
    via(top, x, y, 1, 3)
    x, y = sh(52.81, 14.0)
    wire(top, "m4", xs["VDDA"][0], y, x + 0.2, y, 0.4)
    via(top, x, y, 1, 4)

    # row driver: rails, ROW in, SEL and SELB out to the select, READ to the bus
    via(top, xs["VSS"][0], LSR[1], 1, 4)
    via(top, xs["VDDA"][0], LSR[1] + 7.5, 1, 4)
    x, y = lsr(-1.5, -4.2)
    tap("VDDL", y, x)
    via1(top, x, y, m1=False)
    edge_input(top, "ROW", *lsr(0.70, -1.85))
    x_end, _ = sh(sample_hold_select_cell.X_EDGE, 0)
    y_sel = SH_Y + TRACK_Y["pgate"]
    y_selb = SH_Y + TRACK_Y["SAMPLEB"]
    y_read = SH_Y + TRACK_Y["SAMPLE"]
    x, y = lsr(-6.93, 2.4)
    via1(top, x, y)
    stub(top, x, x_end - 1.0, y)
    wire(top, "m2", x_end - 1.0, y_sel - 0.15, x_end - 1.0, y + 0.15, 0.3)
    stub(top, x_end - 1.0, x_end + 0.1, y_sel)
    x, y = lsr(6.93, y_selb - LSR[1])
    via1(top, x, y)
    stub(top, x, x_end + 0.1, y)
    x = x_end - 0.3
    stub(top, x, x_end + 0.1, y_read)
    via(top, x, y_read, 2, 3)
    wire(top, "m3", XJ, y_read, x + 0.2, y_read, 0.4)
    via(top, XJ, y_read, 2, 3)
    tap("READ", y_read, XJ)

    # packet shifter: rails on Metal3 across the CTIA, VDDL up from the track band, PULSE in
    x, y = lsp(-6.0, 0)
    via(top, xs["VSS"][0], y, 3, 4)
    wire(top, "m3", xs["VSS"][0], y, x + 0.2, y, 0.4)
    via(top, x, y, 1, 3)
    x, y = lsp(-4.5, 7.5)
    via(top, xs["VDDA"][0], y, 3, 4)
    wire(top, "m3", xs["VDDA"][0], y, x + 0.2, y, 0.4)
    via(top, x, y, 1, 3)
    x, y = lsp(-1.5, -4.2)
    tap("VDDL", T_VDDL, x)
    wire(top, "m2", x, T_VDDL - 0.15, x, y, 0.3)
    via1(top, x, y, m1=False)
    edge_input(top, "PULSE", *lsp(0.70, -1.85))

    # packet source: VDDM onto its lower tap row, VGS1 onto its gate bar, VB from VREF
    x_m, y_m = PS_X - 17.9, PS_Y - 1.1
    tap("VDDM", y_m, XJ)
    via(top, XJ, y_m, 2, 3)
    wire(top, "m3", XJ - 0.2, y_m, x_m + 0.2, y_m, 0.4)
    via(top, x_m, y_m, 1, 3)
    x_g, y_g = PS_X - 19.84, PS_Y + 1.32
    y_gt = Y_CTIA + 17.0
    tap("VGS1", y_gt, XJ)
    via(top, XJ, y_gt, 2, 3)
    wire(top, "m3", XJ - 0.2, y_gt, x_g + 0.2, y_gt, 0.4)
    wire(top, "m3", x_g, y_gt - 0.2, x_g, y_g + 0.2, 0.4)
    via(top, x_g, y_g, 1, 3, pad=False)
    x_b, y_b = PS_X + 3.62, PS_Y + 8.445 - 1.2
    y_bt = Y_CTIA + 21.0
    tap("VREF", y_bt, XJ)
    via(top, XJ, y_bt, 2, 3)
    wire(top, "m3", XJ - 0.2, y_bt, x_b + 0.2, y_bt, 0.4)
    wire(top, "m3", x_b, y_bt - 0.2, x_b, y_b + 0.2, 0.4)

    # PH and PHB: from the shifter's sides to the switches' gate pads, outside their well
    y_ph, y_phb = PS_Y + 8.985, PS_Y + 9.765
    x_pad = PS_X + 3.8
    x_ph, x_phb = X0 + 70.5, X0 + 71.3
    for y, x in ((y_ph, x_ph), (y_phb, x_phb)):
        box(top, "m1", x_pad, y - 0.13, x + 0.145, y + 0.13)
        via1(top, x, y)
    x, y = lsp(-6.93, 3.0)
    via1(top, x, y)
    via(top, x, y, 2, 3)
    wire(top, "m3", x - 0.2, y, x_ph + 0.2, y, 0.4)
    wire(top, "m3", x_ph, y - 0.2, x_ph, y_ph + 0.2, 0.4)
    via(top, x_ph, y_ph, 2, 3)
    x, y = lsp(6.93, 4.5)
    via1(top, x, y)
    stub(top, x, x_phb, y)
    wire(top, "m2", x_phb, y - 0.15, x_phb, y_phb + 0.15, 0.3)

    # a VREF plate on Metal4 over the gate ends, under IN's track past its stack
    box(top, "m4", x_b - 0.2, y_b - 0.2, X0 + 72.0, y_in - 0.8)
    box(top, "m4", x_in + 0.6, y_b - 0.2, X0 + 72.0, y_in + 0.6)
    return top


def main(out, png_dir=None):
    os.makedirs(out, exist_ok=True)
    for drawing in (packet_source_cell.draw, sample_hold_select_cell.draw, draw):
        ly = db.Layout()
        ly.dbu = 0.001
        draw_core.JUNCTIONS.clear()
        top = drawing(ly)
        for cell in list(ly.each_cell()):
            if cell.name != top.name and cell.parent_cells() == 0:
                ly.delete_cell(cell.cell_index())
        junctions = [line for lines in draw_core.JUNCTIONS.values() for line in lines]
        if top.name == "pixel":
            # the S/H's inner nets as the extracted tile names them
            inner = {"fout": "xsh_fout", "fsrc": "xsh_fsrc"}
            junctions = [" ".join([w[0]] + [inner.get(n, n) for n in w[1:3]] + w[3:])
                         for w in (line.split() for line in junctions)]
        gds = draw_core.write(ly, top, out, "layout/pixel_cell.py", junctions)
        if png_dir:
            draw_core.snapshot(gds, os.path.join(png_dir, "layout_" + top.name + ".png"))


# usage: pixel_cell.py GDS_DIR [PNG_DIR]
if __name__ == "__main__":
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    main(*(sys.argv[1:3] if len(sys.argv) > 1 else ["build/gds"]))
