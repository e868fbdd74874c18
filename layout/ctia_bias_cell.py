# CTIA bias layout
# Drawn by layout/draw_core.py (make gds).

from draw_core import box, pcell, place, wire, via1, polycon, port, polycons, ring  # noqa: F401
from draw_core import db, mos, strip

# Three bands, bottom to top: the resistor, the NMOS (core row, caps, start-up pull-downs),
# the PMOS well at VDDA. All x and y are in um from the cell's lower left corner.
RES_Y0, RES_PITCH = 0.2, 1.0        # six rppd strips, the outer two dummies
RES_X = 134.2                       # right end of the strips' bodies
PTAP_Y = 6.3                        # VSS tap bar between resistor and NMOS band
YN = 7.9                            # core row
CORE_X, CORE_PITCH = 1.0, 3.1       # unit pitch: Via1 pads on facing strips keep M1.b
YS = 13.9                           # N3 and the NCAS stack, over the core row
YC = 9.0                            # caps and start-up pull-downs
YW, YP = 16.45, 17.2                # PMOS well edge and device row
XP, P_PITCH = 1.0, 5.2
NTAP_Y = 20.0
SALBLOCK, EXTBLOCK = (28, 0), (111, 0)


def mark(cell, layer, x1, y1, x2, y2):
    """A box on a kit layer that the shared table does not name."""
    li = cell.layout().layer(*layer)
    cell.shapes(li).insert(db.DBox(x1, y1, x2, y2))


def via2(cell, x, y, m2=True):
    """Via2 with its Metal3 pad, and its Metal2 pad unless a drawn wire encloses it."""
    box(cell, "via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if m2:
        box(cell, "m2", x - 0.15, y - 0.245, x + 0.15, y + 0.245)
    box(cell, "m3", x - 0.15, y - 0.245, x + 0.15, y + 0.245)


def drop(cell, x, y, m1=True):
    """Metal3 down to Metal1 at (x, y)."""
    via1(cell, x, y, m1=m1)
    via2(cell, x, y, m2=False)






def gate_contacts(cell, gate, y, up, bar=True):
    """Poly from the gate's edge at y out by 0.48 um, a contact row, and its Metal1 bar."""
    g0, g1 = gate
    s = 1 if up else -1
    box(cell, "poly", g0, y, g1, y + s * 0.48)
    yc = y + s * 0.33
    polycons(cell, g0 + 0.25, g1 - 0.25, yc)
    if bar:
        box(cell, "m1", g0 + 0.2, yc - 0.13, g1 - 0.2, yc + 0.13)
    return yc


def draw(ly):
    top = ly.create_cell("ctia_bias")

    # resistor: R1a..R1d, 133 um each, between two dummy strips, all alike in direction
    # Strips bottom to top: dummy, R1d, R1c, R1b, R1a, dummy; R1a's left end is nres.
    res = pcell(ly, "rppd", {"w": "0.5u", "l": "133u", "b": 0})
    ys = [RES_Y0 + RES_PITCH * k for k in range(6)]
    for y in ys:
        top.insert(db.DCellInstArray(res.cell_index(), db.DTrans(1, False, RES_X, y)))
    xl, xr = RES_X - 133.43, RES_X + 0.13          # left and right heads' Metal1
    ybot, ytop = ys[0] - 0.2, ys[-1] + 0.7
    box(top, "psd", xl - 0.18, ys[0] - 0.18, xr + 0.48, ys[-1] + 0.68)
    mark(top, EXTBLOCK, xl - 0.18, ys[0] - 0.18, xr + 0.48, ys[-1] + 0.68)
    mark(top, EXTBLOCK, RES_X - 133.0, ybot, RES_X, ytop)
    mark(top, SALBLOCK, RES_X - 133.0, ybot, RES_X, ytop)
    for a, b, x in ((4, 3, xr), (3, 2, xl), (2, 1, xr)):      # r1, r2, r3
        box(top, "m1", x, ys[b] + 0.02, x + 0.3, ys[a] + 0.48)
    # VSS: R1d's left end and the dummies, to the tap bar
    box(top, "m1", 0.1, ys[0] + 0.02, 0.4, PTAP_Y + 0.5)
    for k in (0, 1):
        box(top, "m1", 0.1, ys[k] + 0.02, xl + 0.3, ys[k] + 0.48)
    box(top, "m1", xr + 0.57, ys[0] + 0.02, xr + 0.87, PTAP_Y + 0.5)
    box(top, "m1", xr, ys[0] + 0.02, xr + 0.87, ys[0] + 0.48)
    for x in (xl, xr):
        box(top, "m1", x, ys[5] + 0.02, x + 0.3, PTAP_Y + 0.5)
    place(top, pcell(ly, "ptap1", {"w": "%gu" % (xr + 0.87), "l": "1u"}), 0, PTAP_Y)
    y_tap = PTAP_Y + 0.92                           # top of the bar's Metal1

    # core row: dummy, four K units, the diode XMN1, four K units, dummy, XMN5, dummy
    # Every unit on its own diffusion, source at the left, so all see the same edges.
    roles = ["D", "K", "K", "K", "K", "N1", "K", "K", "K", "K", "D", "N5", "D"]
    units = []
    for i, role in enumerate(roles):
        s, g = mos(ly, top, "nmosHV", CORE_X + CORE_PITCH * i, YN, 5.0, 2.0)
        units.append((role, s, g[0]))
    for role, s, g in units:
        if role == "D":
            gate_contacts(top, g, YN, False, bar=False)
            box(top, "m1", s[0] - 0.08, y_tap - 0.1, s[1] + 0.08, YN - 0.2)
            strip(top, s[0], YN - 0.3, YN)
            strip(top, s[1], YN - 0.3, YN)
        else:
            gate_contacts(top, g, YN + 5.0, True, bar=False)
        if role in ("N1", "N5"):
            strip(top, s[0], y_tap - 0.1, YN)
    k_units = [u for u in units if u[0] == "K"]
    n1 = next(u for u in units if u[0] == "N1")
    n5 = next(u for u in units if u[0] == "N5")
    y_ng = YN + 5.33                                # ncore gate bar
    box(top, "m1", k_units[0][2][0] + 0.2, y_ng - 0.13, n5[2][1] - 0.2, y_ng + 0.13)
    strip(top, n1[1][1], YN + 5.0, y_ng + 0.13)
    # nres and PBIAS buses on Metal2 over the row
    y_nres, y_pb = YN + 1.8, YN + 3.3
    for _, s, _ in k_units:
        via1(top, s[0], y_nres, m2=False)
        via1(top, s[1], y_pb, m2=False)
    x_nres = xl + 0.15
    wire(top, "m2", x_nres - 0.15, y_nres, k_units[-1][1][0] + 0.15, y_nres, 0.3)
    wire(top, "m2", x_nres, ys[4] + 0.1, x_nres, y_nres + 0.15, 0.3)
    via1(top, x_nres, ys[4] + 0.25, m2=False)
    wire(top, "m2", k_units[0][1][1] - 0.15, y_pb, k_units[-1][1][1] + 0.15, y_pb, 0.3)

    # N3 and the four series gates of XMN4 over the core row
    s3, g3 = mos(ly, top, "nmosHV", CORE_X, YS, 1.0, 4.0)
    gate_contacts(top, g3[0], YS + 1.0, True)
    box(top, "m1", g3[0][0] + 0.2, YS + 1.2, s3[1] + 0.08, YS + 1.46)
    strip(top, s3[1], YS + 1.0, YS + 1.46)
    s4, g4 = mos(ly, top, "nmosHV", CORE_X + 5.3, YS, 0.5, 8.0, ng=4)
    y_n4 = YS + 0.83
    for g in g4:
        gate_contacts(top, g, YS + 0.5, True, bar=False)
    box(top, "m1", s4[0] - 0.08, y_n4 - 0.13, g4[-1][1] - 0.2, y_n4 + 0.13)
    strip(top, s4[0], YS + 0.5, y_n4 + 0.13)
    for x in s4[1:-1]:                              # inner nodes: least Metal1 area
        strip(top, x, YS - 0.3, YS)
    # VSS rail for both sources, down to the tap bar at the left
    y_vr = YS + 1.8
    box(top, "m1", 0.2, y_vr, s4[-1] + 0.08, y_vr + 0.3)
    box(top, "m1", 0.2, y_tap - 0.1, 0.5, y_vr + 0.3)
    strip(top, s3[0], YS + 1.0, y_vr + 0.3)
    strip(top, s4[-1], YS + 0.5, y_vr + 0.3)

    # core decoupling XMC1..3: two fingers of 5 x 10 um each, in an n-well on VSS
    # A well tap beside each keeps every P+ within LU.a's 20 um of a tie.
    x_nw = CORE_X + CORE_PITCH * 12 + 2.68 + 0.62
    tap = pcell(ly, "ntap1", {"w": "1u", "l": "5u"})
    taps, sc, gc = [x_nw + 0.62], [], []
    for _ in range(3):
        s, g = mos(ly, top, "pmosHV", taps[-1] + 1.68, YC, 5.0, 10.0, ng=2)
        sc += s
        gc += g
        taps.append(s[-1] + 0.15 + 0.68)
    for xt in taps:
        place(top, tap, xt, YC)
        box(top, "m1", xt + 0.08, YC + 4.5, xt + 0.92, YC + 5.46)
    x_cw = taps[-1] + 1.0 + 0.62                    # well's right edge
    box(top, "nwell", x_nw, YC - 0.62, x_cw, YC + 5.62)
    y_cg = YC - 0.33
    for g in gc:
        gate_contacts(top, g, YC, False, bar=False)
    box(top, "m1", gc[0][0] + 0.2, y_cg - 0.13, gc[-1][1] - 0.2, y_cg + 0.13)
    for x in sc:
        strip(top, x, YC + 5.0, YC + 5.46)
    box(top, "m1", x_nw + 0.7, YC + 5.2, taps[-1] + 0.92, YC + 5.46)
    box(top, "m1", x_nw + 0.7, y_tap - 0.1, x_nw + 1.54, YC + 5.46)   # well tap to VSS
    # ncore from XMN1's drain to the caps' gates
    via1(top, n1[1][1], y_cg)
    wire(top, "m2", n1[1][1] - 0.15, y_cg, gc[0][0] + 0.55, y_cg, 0.3)
    via1(top, gc[0][0] + 0.4, y_cg, m1=False, m2=False)

    # PMOS row: dummy, XMP3a, XMP1, XMP2, XMP3b, XMP4, dummy; sources at the left
    roles = ["D", "P3", "P1", "P2", "P3", "P4", "D"]
    punits = []
    for j, role in enumerate(roles):
        s, g = mos(ly, top, "pmosHV", XP + P_PITCH * j, YP, 2.0, 4.0)
        punits.append((role, s, g[0]))
    y_rail = NTAP_Y + 0.08
    for role, s, g in punits:
        strip(top, s[0], YP + 2.0, y_rail + 0.1)
        if role == "D":
            gate_contacts(top, g, YP + 2.0, True, bar=False)
            box(top, "m1", s[0] - 0.08, YP + 2.2, s[1] + 0.08, y_rail + 0.1)
            strip(top, s[1], YP + 2.0, YP + 2.2)
        else:
            gate_contacts(top, g, YP, False, bar=False)
    box(top, "psd", XP - 0.18, YP - 0.4, XP + P_PITCH * 6 + 4.86, YP + 2.4)   # no pSD.b notches
    act = [u for u in punits if u[0] != "D"]
    y_pg = YP - 0.33                                # PBIAS gate bar
    box(top, "m1", act[0][2][0] + 0.2, y_pg - 0.13, act[-1][2][1] - 0.2, y_pg + 0.13)
    p1 = next(u for u in punits if u[0] == "P1")
    p2 = next(u for u in punits if u[0] == "P2")
    p3 = [u for u in punits if u[0] == "P3"]
    p4 = next(u for u in punits if u[0] == "P4")
    strip(top, p2[1][1], y_pg - 0.13, YP)            # diode

    # XMP5, the PCAS diode, drain at the left
    x5 = XP + P_PITCH * 6 + 4.68 + 1.02
    s5, g5 = mos(ly, top, "pmosHV", x5, YP, 0.5, 30.0)
    gate_contacts(top, g5[0], YP, False, bar=False)
    strip(top, s5[1], YP + 0.5, y_rail + 0.1)
    x_pc = n5[1][1]                                 # PCAS riser, over XMN5's drain
    box(top, "m1", x_pc - 0.15, y_pg - 0.13, g5[0][1] - 0.2, y_pg + 0.13)
    strip(top, s5[0], y_pg, YP)

    # VDDA tap rail and well
    x_end = x5 + 30.68 + 1.02 + 41.82 + 0.88 + 2.68
    place(top, pcell(ly, "ntap1", {"w": "%gu" % (x_end - XP), "l": "1u"}), XP, NTAP_Y)
    box(top, "nwell", XP - 0.62, YW, x_end + 0.62, NTAP_Y + 1.62)

    # risers on Metal3 between the bands
    y_nb = YP + 1.7                                 # NBIAS track
    x_nb = s3[1]
    for _, s, _ in p3:
        via1(top, s[1], y_nb, m2=False)
    wire(top, "m2", x_nb - 0.15, y_nb, p3[-1][1][1] + 0.15, y_nb, 0.3)
    via2(top, x_nb, y_nb, m2=False)
    wire(top, "m3", x_nb, YS + 1.33, x_nb, y_nb, 0.3)
    drop(top, x_nb, YS + 1.33)
    x_nc = p1[1][1]                                 # ncore
    drop(top, x_nc, YP + 0.5)
    wire(top, "m3", x_nc, y_ng, x_nc, YP + 0.5, 0.3)
    drop(top, x_nc, y_ng, m1=False)
    x_pb = p2[1][1]                                 # PBIAS
    drop(top, x_pb, YP + 1.0)
    wire(top, "m3", x_pb, y_pb, x_pb, YP + 1.0, 0.3)
    via2(top, x_pb, y_pb, m2=False)
    x_ncas = p4[1][1]                               # NCAS
    drop(top, x_ncas, YP + 0.35)
    wire(top, "m3", x_ncas, y_n4, x_ncas, YP + 0.35, 0.3)
    drop(top, x_ncas, y_n4, m1=False)
    drop(top, x_pc, y_pg, m1=False)                 # PCAS
    wire(top, "m3", x_pc, YN + 4.3, x_pc, y_pg, 0.3)
    drop(top, x_pc, YN + 4.3)

    # thick gate oxide over the NMOS and PMOS bands, the start-up's place included
    xs1 = x_cw + 0.7
    box(top, "tgo", -0.3, PTAP_Y - 0.3, max(xs1 + 9.6, xr + 1.17), NTAP_Y + 1.62)

    # ports
    port(top, "m1", "VDDA", XP + 2.0, y_rail, XP + 6.0, y_rail + 0.84, draw=False)
    port(top, "m1", "VSS", 2.0, y_tap - 0.84, 6.0, y_tap, draw=False)
    port(top, "m2", "NBIAS", x_nb + 1.0, y_nb - 0.15, x_nb + 3.0, y_nb + 0.15, draw=False)
    port(top, "m1", "NCAS", s4[0] + 2.0, y_n4 - 0.13, s4[0] + 4.0, y_n4 + 0.13, draw=False)
    port(top, "m1", "PCAS", g5[0][0] + 2.0, y_pg - 0.13, g5[0][0] + 4.0, y_pg + 0.13, draw=False)
    port(top, "m2", "PBIAS", k_units[1][1][1], y_pb - 0.15, k_units[2][1][0], y_pb + 0.15, draw=False)

    # start-up: XMPS1..4 and XMPS5 at the right of the PMOS row, XMNS1 and XMNS2 beside the caps
    # dead: XMNS1's drain, XMNS2's gate, XMPS4's drain, XMPS5's gate
    sn1, gn1 = mos(ly, top, "nmosHV", xs1, YC, 0.3, 3.0)           # XMNS1, drain at the left
    gate_contacts(top, gn1[0], YC, False, bar=False)
    box(top, "m1", gc[-1][1] - 0.4, y_cg - 0.13, gn1[0][1] - 0.2, y_cg + 0.13)    # ncore
    strip(top, sn1[1], y_tap - 0.1, YC)
    sn2, gn2 = mos(ly, top, "nmosHV", xs1 + 4.5, YC, 0.3, 4.0)     # XMNS2, source at the left
    y_dn = gate_contacts(top, gn2[0], YC + 0.3, True, bar=False)
    strip(top, sn2[0], y_tap - 0.1, YC)
    box(top, "m1", sn1[0] - 0.08, y_dn - 0.13, gn2[0][1] - 0.2, y_dn + 0.13)
    strip(top, sn1[0], YC + 0.3, y_dn)
    xps = x5 + 30.68 + 1.02
    sp, gp = mos(ly, top, "pmosHV", xps, YP, 0.3, 10.0, ng=4)       # XMPS1..4
    y_sg = YP + 0.3 + 0.33
    for g in gp:
        gate_contacts(top, g, YP + 0.3, True, bar=False)
    box(top, "m1", gp[0][0] + 0.2, y_sg - 0.13, gp[-1][1] - 0.2, y_sg + 0.13)
    strip(top, sp[0], YP + 0.3, y_rail + 0.1)
    for x in sp[1:-1]:
        strip(top, x, YP - 0.4, YP)
    sp5, gp5 = mos(ly, top, "pmosHV", sp[-1] - 0.15 + 1.18, YP, 1.0, 2.0)   # XMPS5
    gate_contacts(top, gp5[0], YP, False, bar=False)
    for x in sp5:
        strip(top, x, YP + 1.0, y_rail + 0.1)
    strip(top, sp[-1], y_pg - 0.13, YP)
    box(top, "m1", sp[-1] - 0.08, y_pg - 0.13, max(gp5[0][1] - 0.2, sn1[0] + 0.25), y_pg + 0.13)
    via1(top, sn1[0], y_dn)                                         # dead riser
    wire(top, "m2", sn1[0], y_dn, sn1[0], y_pg + 0.15, 0.3)
    via1(top, sn1[0], y_pg, m1=False, m2=False)
    y_sl = YP + 1.0                                                 # PBIAS line
    x_sl = sp[2] + 0.5
    box(top, "m1", x_sl - 0.145, y_sg - 0.13, x_sl + 0.145, y_sl + 0.195)
    via1(top, x_sl, y_sl, m1=False, m2=False)
    wire(top, "m2", x_pb - 0.15, y_sl, sn2[1] + 0.15, y_sl, 0.3)
    strip(top, sn2[1], YC + 0.3, YC + 0.9)
    via1(top, sn2[1], YC + 0.7)
    wire(top, "m2", sn2[1], YC + 0.7, sn2[1], y_sl, 0.3)
    return top
