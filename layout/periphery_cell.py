# Column periphery layout

import os
import sys

import draw_core
from draw_core import db, box, place, wire, via1
import ctia_bias_cell
import read_sink_cell
import source_reference_cell
from pixel_cell import label as pin, ports as pin_boxes

# Bottom row: the reference diode and the DAC, the read sink over the DAC; middle row: the
# CTIA bias; top: a channel of Metal5 tracks, one a shared line, from which each line leaves
# the top edge at the pixel tile's x on the pixel's metal. Every cell reaches its track on a
# TopMetal1 riser, a layer that neither the cells nor the lines use, so risers cross both
# freely. The column's pins enter the tracks at the left edge; IREF and the trim bits leave
# the DAC downwards to the bottom edge. All x and y in um, origin at the lower left.
SHARED = ["VDDA", "VSS", "VDDM", "VREF", "VDDL", "VGS1", "NBIAS", "NCAS", "PCAS",
          "RST", "SAMPLE", "SAMPLEB", "READ"]
# PBIAS feeds only the read line's sink: its track joins the bias cell to the sink and its pin,
# and it does not go up into the column
LOCAL = ["PBIAS"]
LEVELS = ["m1", "m2", "m3", "m4", "m5"]
CUT = {"m1": "via1", "m2": "via2", "m3": "via3", "m4": "via4"}
GAP = 3.0                           # between cells' outlines
SUPPLIES = ("VDDA", "VSS", "VDDM")  # four cuts a level where their current rises
TRACK_W = {"VDDA": 2.0, "VSS": 2.0, "VDDM": 2.0, "VREF": 2.0, "READ": 2.0}
TRACK_SPACE = 0.6
RISER_W, RISER_SPACE = 1.64, 1.64   # TM1.a, TM1.b


def column_lines():
    """The pixel tile's pitch and its shared lines as {net: (x, width, metal)}."""
    import pixel_cell
    return pixel_cell.lines()


def labels(cell):
    """{net: (metal, x, y)} of a drawn cell's port labels."""
    return {net: (m, b.center().x, b.center().y) for net, (m, b) in pin_boxes(cell).items()}


def cuts(cell, cut, x1, y1, x2, y2):
    """An array of 0.19 um cuts filling a box 0.05 um inside it, 0.29 um apart (Vn.b1)."""
    nx = max(1, int((x2 - x1 - 0.29) / 0.48 + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - 0.29) / 0.48 + 1e-6) + 1)
    x0 = (x1 + x2) / 2 - (nx - 1) * 0.24
    y0 = (y1 + y2) / 2 - (ny - 1) * 0.24
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + 0.48 * i, y0 + 0.48 * j
            box(cell, cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def riser(cell, x, y, base, y_track, n=1):
    """Cuts and pads from base up to TopMetal1 at (x, y), and a TopMetal1 riser to a track.

    n = 2 puts four cuts a level, where a supply's current passes.
    """
    h = 0.2 if n == 1 else 0.39
    for metal in LEVELS[LEVELS.index(base):4]:
        cuts(cell, CUT[metal], x - h + 0.005, y - h + 0.005, x + h - 0.005, y + h - 0.005)
        above = LEVELS[LEVELS.index(metal) + 1]
        if above != "m5":
            box(cell, above, x - h, y - h, x + h, y + h)
    for yv, hm in ((y, max(h, 0.31)), (y_track, 0.31)):
        box(cell, "m5", x - hm, yv - hm, x + hm, yv + hm)
        box(cell, "topvia1", x - 0.21, yv - 0.21, x + 0.21, yv + 0.21)
    box(cell, "tm1", x - RISER_W / 2, y - 0.82, x + RISER_W / 2, y_track + 0.82)


def stub(cell, x, w, metal, y_track, w_track, y_top):
    """A shared line from its Metal5 track up to the top edge on the pixel's metal."""
    box(cell, metal, x - w / 2, y_track - w_track / 2, x + w / 2, y_top)
    for m in LEVELS[LEVELS.index(metal):4]:
        above = LEVELS[LEVELS.index(m) + 1]
        box(cell, above, x - w / 2, y_track - w_track / 2, x + w / 2, y_track + w_track / 2)
        cuts(cell, CUT[m], x - w / 2, y_track - w_track / 2, x + w / 2, y_track + w_track / 2)


def draw(ly, lines=None):
    if lines is None:
        _, lines = column_lines()
    top = ly.create_cell("periphery")
    ref = source_reference_cell.draw(ly)
    dac = draw_core.trim_dac(ly)
    sink = read_sink_cell.draw(ly)
    bias = ctia_bias_cell.draw(ly)
    at = {}

    def put(cell, x, y):
        """Place a cell with its outline's lower left corner at (x, y)."""
        b = cell.dbbox()
        dx, dy = x - b.left, y - b.bottom
        place(top, cell, dx, dy)
        at[cell.name] = (dx, dy)
        return dx, dy, db.DBox(x, y, x + b.width(), y + b.height())

    # floorplan
    _, _, b_ref = put(ref, 0.0, 0.0)
    dx_dac, dy_dac, b_dac = put(dac, b_ref.right + GAP, 0.0)
    _, _, b_sink = put(sink, b_dac.left + 1.0, b_dac.top + GAP)
    row2 = max(b_ref.top, b_sink.top) + GAP
    dx_bias, dy_bias, b_bias = put(bias, 0.0, row2)
    y_ch = b_bias.top + GAP

    # where each cell meets its riser: (net, x, y, base metal)
    taps = []
    pins_ref = labels(ref)
    dx_ref, dy_ref = at["source_reference"]
    m, x, y = pins_ref["VGS1"]
    taps.append(("VGS1", dx_ref + x, dy_ref + y, m))
    m, x, y = pins_ref["VDDM"]
    taps.append(("VDDM", dx_ref + 12.0, dy_ref + y, m))        # clear of the bias cell's NBIAS riser
    pins_sink = labels(sink)
    for net in ("VSS", "PBIAS", "VDDA", "READ"):
        m, x, y = pins_sink[net]
        taps.append((net, at["read_sink"][0] + x, at["read_sink"][1] + y, m))
    pins_dac = labels(dac)
    m, x, y = pins_dac["VGS1"]
    taps.append(("VGS1", dx_dac + x, dy_dac + y, m))
    # the DAC's rings: VSS inside, VDDA outside, each taken on its top bar
    y_out = b_dac.top - 0.24 - 0.5
    taps.append(("VDDA", dx_dac + 31.0, y_out, "m1"))
    taps.append(("VSS", dx_dac + 25.0, y_out - 2.24, "m1"))
    # the bias cell's outputs, on its own Metal3 risers
    cb = ctia_bias_cell
    x_nb = cb.CORE_X + 0.15 + 4.38
    x_pb = cb.XP + cb.P_PITCH * 3 + 0.15 + 4.38
    x_ncas = cb.XP + cb.P_PITCH * 5 + 0.15 + 4.38
    x_pc = cb.CORE_X + cb.CORE_PITCH * 11 + 0.15 + 2.38
    for net, x, y in (("NBIAS", x_nb, 17.0), ("PBIAS", x_pb, 14.5), ("NCAS", x_ncas, 16.1),
                      ("PCAS", x_pc, 14.5)):
        taps.append((net, dx_bias + x, dy_bias + y, "m3"))
    taps.append(("VDDA", dx_bias + 60.0, dy_bias + cb.NTAP_Y + 0.5, "m1"))
    taps.append(("VSS", dx_bias + 128.0, dy_bias + cb.PTAP_Y + 0.5, "m1"))

    # tracks bottom to top, the lines on the lowest metal first, so that no line's cuts meet
    # another line's metal above its own track; the read line last, above every other riser's
    # end, since its 1 V step at a readout's first row kicked PBIAS, the sink's mirror line
    order = LOCAL + sorted(SHARED, key=lambda n: (n == "READ", LEVELS.index(lines[n][2]), lines[n][0]))
    y_track, y = {}, y_ch
    for net in order:
        w = TRACK_W.get(net, 1.0)
        y_track[net] = y + w / 2
        y += w + TRACK_SPACE
    y_top = y + 1.0 - TRACK_SPACE

    # risers, none within TopMetal1's spacing of another
    spans = []
    for net, x, y, base in taps:
        riser(top, x, y, base, y_track[net], n=2 if base == "m1" and net in SUPPLIES else 1)
        spans.append((x, y - 0.82, y_track[net] + 0.82, net))
    for i, (xa, lo_a, hi_a, na) in enumerate(spans):
        for xb, lo_b, hi_b, nb in spans[i + 1:]:
            if abs(xa - xb) < RISER_W + RISER_SPACE and lo_a < hi_b and lo_b < hi_a:
                raise ValueError("risers of %s and %s at x = %.2f and %.2f collide" % (na, nb, xa, xb))

    # tracks from the left edge, pins there, and each line up to the top edge
    x_right = {}
    for net, x, _, _ in taps:
        x_right[net] = max(x_right.get(net, 0.0), x + 0.31)
    for net in SHARED:
        x, w, metal = lines[net]
        x_right[net] = max(x_right.get(net, 0.0), x + w / 2)
        wt = TRACK_W.get(net, 1.0)
        yt = y_track[net]
        box(top, "m5", 0.0, yt - wt / 2, x_right[net], yt + wt / 2)
        pin(top, "m5", net, 0.0, yt - wt / 2, 1.0, yt + wt / 2)
        stub(top, x, w, metal, yt, wt, y_top)
    for net in LOCAL:
        wt = TRACK_W.get(net, 1.0)
        yt = y_track[net]
        box(top, "m5", 0.0, yt - wt / 2, x_right[net], yt + wt / 2)
        pin(top, "m5", net, 0.0, yt - wt / 2, 1.0, yt + wt / 2)

    # IREF and the trim bits down to the bottom edge on Metal3
    m, x, y = pins_dac["IREF"]
    x, y = dx_dac + x, dy_dac + y
    via1(top, x, y, m1=False)
    box(top, "via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    wire(top, "m3", x, 0.0, x, y + 0.245, 0.3)
    pin(top, "m3", "IREF", x - 0.15, 0.0, x + 0.15, 1.0)
    for b in range(5):
        m, x, y = pins_dac["T%d" % b]
        # The pad clears the bit's own fan-out track 0.21 um below it and the switch's drain.
        x, y = dx_dac + x + 0.06, dy_dac + y + 0.01
        box(top, "via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        box(top, "via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        box(top, "m2", x - 0.19, y - 0.15, x + 0.19, y + 0.36)
        wire(top, "m3", x, 0.0, x, y + 0.145, 0.3)
        pin(top, "m3", "T%d" % b, x - 0.15, 0.0, x + 0.15, 1.0)
    return top


def main(out, png_dir=None):
    os.makedirs(out, exist_ok=True)
    for name, draw_one in (("source_reference", source_reference_cell.draw),
                           ("read_sink", read_sink_cell.draw), ("periphery", draw)):
        ly = db.Layout()
        ly.dbu = 0.001
        top = draw_one(ly)
        gds = draw_core.write(ly, top, out, "layout/periphery_cell.py")
        if png_dir and name == "periphery":
            draw_core.snapshot(gds, os.path.join(png_dir, "layout_periphery.png"))


# usage: periphery_cell.py GDS_DIR [PNG_DIR]
if __name__ == "__main__":
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    main(*(sys.argv[1:3] if len(sys.argv) > 1 else ["build/gds"]))
