# Sample-and-hold with row select layout

import draw_core
import sample_hold_cell as sh
from draw_core import box, pcell, place, port, wire
from sample_hold_cell import TRACK_Y, Y1, YP, YVSS, YVDD, XF, stub, drop, gatecon

# The S/H as drawn for the channel, less the second finger of its 2 uA load, whose first finger
# stays as the trickle at a quarter of its width; the row select's pass gate stands at the right,
# NMOS below and PMOS above the track channel, on tracks of its own. All x and y in um.
XP = XF + 6.1                   # the S/H's pass gate
XL = XP + 1.73                  # its load
X_END = XL + 9.66 + 1.73 + 5.28 + 1.73 + 4.68   # right end of its NMOS band
XN = X_END + 1.2                # select NMOS
XQ = XN + 4.2                   # select PMOS, clear of the NMOS's stubs
X_EDGE = XQ + 4.5               # right end of the new tracks
T_READ, T_SEL, T_FOUT, T_SELB = TRACK_Y["SAMPLE"], TRACK_Y["pgate"], TRACK_Y["SHOUT"], TRACK_Y["SAMPLEB"]


def load_finger(ly):
    """The shapes that the S/H draws for its load's second finger, to be left out."""
    ghost = ly.create_cell("load_finger")
    box(ghost, "poly", XL + 4.72, Y1, XL + 8.72, Y1 + 0.62)
    gatecon(ghost, XL + 7.07, Y1 + 0.45)
    stub(ghost, XL + 7.07, Y1 + 0.35, TRACK_Y["NBIAS"] + 0.145)
    drop(ghost, XL + 7.07, TRACK_Y["NBIAS"])
    wire(ghost, "m1", XL + 8.91, YVSS + 0.5, XL + 8.91, Y1 - 2 + 0.1, 0.16)
    return ghost


def draw(ly):
    top = sh.draw(ly)
    top.name = "sample_hold_select"

    # the load's device and second finger out, SHOUT no longer a port
    for inst in list(top.each_inst()):
        if inst.cell.name.startswith("nmosHV") and abs(inst.dcplx_trans.disp.x - XL) < 1e-3:
            inst.delete()
    ghost = load_finger(ly)
    erased = 0
    for li in ly.layer_indexes():
        gone = {s.dbox for s in ghost.shapes(li).each()}
        for s in list(top.shapes(li).each()):
            if s.is_box() and s.dbox in gone:
                top.shapes(li).erase(s)
                erased += 1
            elif s.is_text() and s.text_string == "SHOUT":
                top.shapes(li).erase(s)
    # a changed S/H drawing must not leave half a finger behind
    if erased != sum(ghost.shapes(li).size() for li in ly.layer_indexes()):
        raise ValueError("the S/H's load finger is not where sample_hold_select_cell expects it")
    ly.delete_cell(ghost.cell_index())
    pin = ly.layer(*draw_core.LAYERS["m1pin"])
    for s in list(top.shapes(pin).each()):
        if s.is_box() and abs(s.dbox.left - (4.0 - 1.52)) < 1e-3:
            top.shapes(pin).erase(s)
    wells = draw_core.JUNCTIONS.pop("sample_hold", [])
    draw_core.JUNCTIONS.setdefault(top.name, []).extend(
        line.replace("Xwell_SHOUT SHOUT", "Xwell_fout fout") for line in wells)

    # trickle: the load's first finger at 1 um
    place(top, pcell(ly, "nmosHV", {"w": "1u", "l": "4u", "ng": 1}), XL, Y1 - 1)
    box(top, "m1", XL + 0.07, Y1 - 1.95, XL + 0.23, Y1 - 0.9)

    # select NMOS: four 2.5 um fingers, fout on the outer and middle strips, READ between
    place(top, pcell(ly, "nmosHV", {"w": "10u", "l": "0.45u", "ng": 4}), XN, Y1 - 2.5)
    sn = [XN + 0.15 + 0.83 * k for k in range(5)]
    box(top, "poly", XN + 0.34, Y1 + 0.18, sn[4] - 0.19, Y1 + 0.62)
    gatecon(top, XN + 0.565, Y1 + 0.45)
    stub(top, XN + 0.565, Y1 + 0.35, T_SEL + 0.145)
    drop(top, XN + 0.565, T_SEL)
    for k, x in enumerate(sn):
        y = T_FOUT if k % 2 == 0 else T_READ
        stub(top, x, Y1 - 0.1, y + 0.145)
        drop(top, x, y)

    # select PMOS: four 2.5 um fingers in a VDDA well of its own
    place(top, pcell(ly, "pmosHV", {"w": "10u", "l": "0.4u", "ng": 4}), XQ, YP)
    sq = [XQ + 0.15 + 0.78 * k for k in range(5)]
    box(top, "poly", XQ + 0.34, YP - 0.62, sq[4] - 0.19, YP - 0.18)
    gatecon(top, XQ + 0.54, YP - 0.45)
    stub(top, XQ + 0.54, YP - 0.35, T_SELB - 0.145)
    drop(top, XQ + 0.54, T_SELB)
    for k, x in enumerate(sq):
        y = T_FOUT if k % 2 == 0 else T_READ
        stub(top, x, YP + 0.1, y - 0.145)
        drop(top, x, y)

    # tracks: fout on from the S/H's SHOUT track, READ, SEL and SELB out to the right edge
    wire(top, "m2", XL + 4.53, T_FOUT, sq[4] + 0.15, T_FOUT, 0.3)
    wire(top, "m2", XP + 0.415, TRACK_Y["SAMPLE"], XP + 6.05, TRACK_Y["SAMPLE"], 0.3)   # a landing for SAMPLE
    wire(top, "m2", sn[1] - 0.15, T_READ, X_EDGE, T_READ, 0.3)
    wire(top, "m2", XN + 0.415, T_SEL, X_EDGE, T_SEL, 0.3)
    wire(top, "m2", XQ + 0.39, T_SELB, X_EDGE, T_SELB, 0.3)

    # rails, well and thick oxide for the select
    place(top, pcell(ly, "ptap1", {"w": "%.2fu" % (X_EDGE - X_END - 0.5), "l": "1u"}), X_END + 0.5, YVSS)
    box(top, "m1", X_END - 0.5, YVSS + 0.08, X_EDGE - 0.08, YVSS + 0.92)
    place(top, pcell(ly, "ntap1", {"w": "3.4u", "l": "1u"}), XQ, YVDD)
    box(top, "m1", XP + 9.5, YVDD + 0.08, XQ + 3.32, YVDD + 0.92)
    box(top, "nwell", XQ - 0.62, YP - 0.62, XQ + 4.04, YVDD + 1.62)
    box(top, "tgo", X_END, YVSS - 0.6, X_EDGE + 0.5, YVDD + 1.8)

    # ports
    for net, y in (("READ", T_READ), ("SEL", T_SEL), ("SELB", T_SELB)):
        port(top, "m2", net, X_EDGE - 0.6, y - 0.15, X_EDGE, y + 0.15, draw=False)
    return top
