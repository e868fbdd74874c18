# Sample-and-hold layout
# Drawn by layout/draw_core.py (make gds).

from draw_core import box, pcell, place, wire, via1, polycon, port, polycons, ring  # noqa: F401
from draw_core import stack, nwell_junction, pwell_junction

# Left to right: the NMOS follower in its isolated p-well, the PMOS follower in its fsrc well,
# then the pass gate and the bias. The bias runs in two bands, NMOS in the substrate below and
# PMOS in a VDDA well above, facing each other across a channel of Metal2 tracks. The hold
# MIM sits over the channel and the PMOS band on its VSS plate. hold keeps out of the channel:
# it runs above the PMOS follower's well, which moves with fsrc. All x and y in um.
XF = 14.0                       # PMOS follower; NBL.c to the isolated well's nBuLay
Y1 = 2.0                        # top of the NMOS band's diffusions
YP = 7.65                       # bottom of the PMOS band's diffusions
# SAMPLE and SAMPLEB at the two edges, their stubs alike; fsrc between NBIAS and SHOUT
TRACKS = ["SAMPLE", "pgate", "NBIAS", "fsrc", "SHOUT", "en", "SAMPLEB"]
TRACK_Y = {net: Y1 + 0.9 + 0.64 * k for k, net in enumerate(TRACKS)}
YHOLD = 12.0                    # hold's Metal2, 1.4 um above the fsrc well
YVSS = -2.3                     # VSS tap bar
YVDD = 13.5                     # VDDA tap bar and rail


def stub(cell, x, y1, y2):
    """Vertical Metal1 stub, 0.21 um wide, so that stubs and pads keep 0.18 um at a 0.415 pitch."""
    wire(cell, "m1", x, min(y1, y2), x, max(y1, y2), 0.21)


def drop(cell, x, y):
    """Via1 at the end of a 0.21 um stub, the stub reaching 0.05 um past the cut."""
    box(cell, "via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, "m1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)


def gatecon(cell, x, y):
    """Poly contact with a 0.21 um Metal1 pad, narrow enough between two strips."""
    box(cell, "cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, "m1", x - 0.105, y - 0.13, x + 0.105, y + 0.13)


def upstack(cell, x, y):
    """Via2 to TopVia1 from a Metal2 track up to TopMetal1, for a MIM's top plate."""
    for cut, metal in (("via2", "m3"), ("via3", "m4"), ("via4", "m5")):
        box(cell, cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        box(cell, metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    box(cell, "m5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
    box(cell, "topvia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)


def draw(ly):
    top = ly.create_cell("sample_hold")
    route = {net: [] for net in TRACKS}         # x of each via1 on a track

    def nmos(w, l, x, ng=1):
        place(top, pcell(ly, "nmosHV", {"w": w, "l": l, "ng": ng}), x, Y1 - float(w[:-1]) / ng)

    def pmos(w, l, x):
        place(top, pcell(ly, "pmosHV", {"w": w, "l": l, "ng": 1}), x, YP)

    def up(net, x, y0=Y1):
        """Band-1 terminal at x up to its track."""
        stub(top, x, y0 - 0.1, TRACK_Y[net] + 0.145)
        drop(top, x, TRACK_Y[net])
        route[net].append(x)

    def down(net, x, y0=YP):
        """Band-2 terminal at x down to its track."""
        stub(top, x, y0 + 0.1, TRACK_Y[net] - 0.145)
        drop(top, x, TRACK_Y[net])
        route[net].append(x)

    def ngate(net, x1, x2, xc):
        """Band-1 gate from x1 to x2, contacted at xc above the diffusion."""
        box(top, "poly", x1, Y1, x2, Y1 + 0.62)
        gatecon(top, xc, Y1 + 0.45)
        up(net, xc, Y1 + 0.45)

    def pgate(net, x1, x2, xc):
        box(top, "poly", x1, YP - 0.62, x2, YP)
        gatecon(top, xc, YP - 0.45)
        down(net, xc, YP - 0.45)

    def to_vss(x, ybot):
        wire(top, "m1", x, YVSS + 0.5, x, ybot + 0.1, 0.16)

    def to_vdd(x, ytop):
        wire(top, "m1", x, ytop - 0.1, x, YVDD + 0.5, 0.16)

    # NMOS follower in an isolated p-well: nBuLay under a VDDA n-well ring, body tap on SHOUT
    xn, yn = 4.0, 2.6
    place(top, pcell(ly, "nmosHV", {"w": "4u", "l": "1u", "ng": 1}), xn, yn)
    place(top, pcell(ly, "ptap1", {"w": "1u", "l": "4u"}), xn - 1.6, yn)
    box(top, "m1", xn - 1.52, yn, xn + 0.23, yn + 0.5)            # body to source
    box(top, "poly", xn + 0.34, yn + 4.18, xn + 1.34, yn + 4.6)
    polycon(top, xn + 0.84, yn + 4.42)
    box(top, "m1", xn + 0.71, yn + 4.29, xn + 0.97, yn + 5.0)
    via1(top, xn + 0.84, yn + 4.85, m1=False)
    wire(top, "m2", xn + 0.84, yn + 4.85, xn + 0.84, YHOLD, 0.3)
    via1(top, xn - 1.1, TRACK_Y["SHOUT"], m2=False)
    route["SHOUT"].append(xn - 1.1)
    box(top, "tgo", xn - 0.27, yn - 0.52, xn + 1.95, yn + 4.9)
    x0, x1, y0, y1 = 0.0, 7.4, 0.2, 8.8
    ring(ly, top, "ntap1", x0, x1, y0, y1)
    box(top, "nbl", x0 - 0.24, y0 - 0.24, x1 + 1.24, y1 + 1.24)
    pwell_junction(top, "SHOUT", "VDDA", (x0 - 0.24, y0 - 0.24, x1 + 1.24, y1 + 1.24),
                   (x0 + 1.24, y0 + 1.24, x1 - 0.24, y1 - 0.24))
    box(top, "m1", xn + 1.45, yn, x1 + 0.5, yn + 0.5)              # drain to the ring
    port(top, "m1", "SHOUT", xn - 1.52, yn + 2.5, xn - 0.68, yn + 3.5, draw=False)

    # PMOS follower in its own well on fsrc: taps at the left, sources outside, drain inside
    place(top, pcell(ly, "pmosHV", {"w": "20u", "l": "1u", "ng": 2}), XF, 0)
    place(top, pcell(ly, "ntap1", {"w": "1u", "l": "10u"}), XF - 1.8, 0)
    box(top, "m1", XF - 0.9, 0.5, XF + 0.15, 9.5)
    well = (XF - 2.42, -0.62, XF + 3.68, 10.62)
    for lay in ("nwell", "tgo"):
        box(top, lay, *well)
    nwell_junction(top, "fsrc", *well)
    for xs in (XF + 0.15 - 0.1, XF + 2.91):
        via1(top, xs, TRACK_Y["fsrc"], m2=False)
        route["fsrc"].append(xs)
    to_vss(XF + 1.53, 0)
    box(top, "poly", XF + 0.34, 10.18, XF + 2.72, 10.6)
    polycons(top, XF + 0.34, XF + 2.72, 10.42)
    box(top, "m1", XF + 0.34, 10.29, XF + 2.72, 10.55)
    port(top, "m1", "VIN", XF + 0.34, 10.29, XF + 2.72, 10.55, draw=False)

    # pass gate: the two devices drawn alike, hold on the left strip, fsrc on the right; between
    # the strips a SHOUT stub, which follows hold, screens them from each other
    xp = XF + 6.1
    nmos("0.3u", "0.45u", xp)
    pmos("0.3u", "0.4u", xp)
    stub(top, xp + 0.15, Y1 - 0.3, YHOLD)
    drop(top, xp + 0.15, YHOLD)
    stub(top, xp + 0.955, Y1 - 0.3, YP + 0.3)
    drop(top, xp + 0.955, TRACK_Y["fsrc"])
    route["fsrc"].append(xp + 0.955)
    xk = xp + 0.55                                      # midway, 0.19 um from each strip
    stub(top, xk, TRACK_Y["SAMPLE"] + 0.325, TRACK_Y["SAMPLEB"] - 0.325)
    drop(top, xk, TRACK_Y["SHOUT"])
    route["SHOUT"].append(xk)
    ngate("SAMPLE", xp + 0.34, xp + 0.79, xp + 0.565)
    pgate("SAMPLEB", xp + 0.34, xp + 0.74, xp + 0.54)

    # NMOS band: the SHOUT loads as one two-finger device, then the bias enable
    xl = xp + 1.73
    nmos("4u", "4u", xl, ng=2)
    ngate("NBIAS", xl + 0.34, xl + 4.34, xl + 2.07)
    ngate("NBIAS", xl + 4.72, xl + 8.72, xl + 7.07)
    up("SHOUT", xl + 4.53)
    to_vss(xl + 0.15, Y1 - 2)
    to_vss(xl + 8.91, Y1 - 2)
    def switch_and_sink(x, w, drain, gate, joint_y):
        """A 0.45 um switch, then a 4 um NBIAS sink sharing their middle node, whose x is returned."""
        nmos(w, "0.45u", x)
        up(drain, x + 0.15)
        ngate(gate, x + 0.34, x + 0.79, x + 0.565)
        xk = x + 1.73
        nmos(w, "4u", xk)
        box(top, "m1", x + 0.9, joint_y, xk + 0.23, joint_y + 0.3)
        ngate("NBIAS", xk + 0.34, xk + 4.34, xk + 2.34)
        to_vss(xk + 4.53, joint_y)
        return xk

    xs = switch_and_sink(xl + 9.66, "1u", "pgate", "en", Y1 - 1)       # Xsw, Xsink
    xe = xs + 5.28
    xt = switch_and_sink(xe, "0.3u", "en", "SAMPLEB", Y1 - 0.3)         # Xen_n, Xen_tail
    x_end = xt + 4.68

    # PMOS band: Xen_p, then the mirror with its diode between the two sources
    xq = xp + 1.68
    pmos("1u", "0.4u", xq)
    down("en", xq + 0.15)
    pgate("SAMPLEB", xq + 0.34, xq + 0.74, xq + 0.54)
    to_vdd(xq + 0.93, YP + 1)
    xm = xq + 1.68
    for k in range(3):
        pmos("5u", "1u", xm + 2.28 * k)
    box(top, "poly", xm + 0.34, YP - 0.6, xm + 4.56 + 1.34, YP - 0.18)   # the three gates joined
    xd = xm + 2.28 + 1.53                                          # diode's drain strip
    gatecon(top, xd, YP - 0.45)
    stub(top, xd, YP + 0.3, YP - 0.45)
    down("pgate", xd, YP - 0.45)
    down("fsrc", xm + 0.15)
    down("fsrc", xm + 4.56 + 1.53)
    for x in (xm + 1.53, xm + 2.28 + 0.15, xm + 4.56 + 0.15):
        to_vdd(x, YP + 5)
    x_pend = xm + 4.56 + 1.68
    box(top, "psd", xp - 0.18, YP - 0.4, x_pend + 0.18, YP + 5.4)   # one pSD, no notches

    # tracks
    for net, xs_ in route.items():
        if xs_:
            wire(top, "m2", min(xs_) - 0.15, TRACK_Y[net], max(xs_) + 0.15, TRACK_Y[net], 0.3)
    wire(top, "m2", xn + 0.69, YHOLD, xp + 0.3, YHOLD, 0.3)          # hold, follower to pass gate

    # MIMs on one VSS plate: hold over the channel, Cen at the right on the en track
    xh, yh = xp + 2.3, Y1 + 1.0
    place(top, pcell(ly, "cmim", {"w": "11.5u", "l": "11.5u"}), xh, yh)
    xv = xp + 0.15                                      # hold's stack on the pass gate's via
    upstack(top, xv, YHOLD)
    box(top, "tm1", xv - 0.63, YHOLD - 0.82, xh + 0.6, YHOLD + 0.82)
    xc, yc = xh + 13.2, TRACK_Y["en"] - 1.0
    place(top, pcell(ly, "cmim", {"w": "2u", "l": "2u"}), xc, yc)
    box(top, "m5", xh + 12.0, yc - 0.6, xc, yc + 2.6)
    xcv = xc + 3.5
    wire(top, "m2", xe, TRACK_Y["en"], xcv + 0.15, TRACK_Y["en"], 0.3)
    upstack(top, xcv, TRACK_Y["en"])
    box(top, "tm1", xc + 0.08, TRACK_Y["en"] - 0.82, xcv + 0.63, TRACK_Y["en"] + 0.82)
    xg = xh + 2.0                                       # plate down to the VSS bar
    box(top, "m5", xg - 0.5, YVSS + 0.3, xg + 0.5, yh)
    stack(top, xg, YVSS + 0.5)

    # VSS tap bar under the NMOS band and the follower, VDDA tap bar over the PMOS band
    place(top, pcell(ly, "ptap1", {"w": "%.2fu" % (x_end + 0.5 - (XF - 2.9)), "l": "1u"}), XF - 2.9, YVSS)
    box(top, "m1", XF - 2.82, YVSS + 0.08, x_end + 0.42, YVSS + 0.92)
    place(top, pcell(ly, "ntap1", {"w": "%.2fu" % (x_pend + 0.2 - xp), "l": "1u"}), xp, YVDD)
    box(top, "m1", 0.08, YVDD + 0.08, x_pend + 0.12, YVDD + 0.92)   # rail to the ring
    box(top, "m1", 0.08, y1, 0.92, YVDD + 0.92)
    for lay in ("nwell",):
        box(top, lay, xp - 0.62, YP - 0.62, x_pend + 0.82, YVDD + 1.62)
    box(top, "tgo", XF - 3.7, YVSS - 0.6, x_end + 1.0, YVDD + 1.8)

    # ports
    port(top, "m1", "VSS", XF - 2.0, YVSS + 0.08, XF, YVSS + 0.92, draw=False)
    port(top, "m1", "VDDA", xp + 1.0, YVDD + 0.08, xp + 3.0, YVDD + 0.92, draw=False)
    for net, x in (("SAMPLE", xp + 0.565), ("SAMPLEB", xq + 0.54), ("NBIAS", xl + 2.07)):
        port(top, "m2", net, x - 0.3, TRACK_Y[net] - 0.15, x + 0.3, TRACK_Y[net] + 0.15)
    return top
