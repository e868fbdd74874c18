# CTIA layout
# Drawn by layout/draw_core.py (make gds).

from draw_core import box, pcell, place, wire, via1, polycon, port, polycons, ring  # noqa: F401
from draw_core import stack, mos, strip

# Left column, bottom to top: tail rows, input pair, NMOS cascodes, PMOS cascodes and mirror
# under the VDDA rail; right column: reset switch and its inverter at the IN bar's end, Cf above.
# All x and y are in um from the cell's lower left corner.
XT, YA, YB = 2.0, 2.0, 4.7          # tail rows: five units below, four above
XC = XT + 11.1                      # axis of the pair and the cascodes
YP = 8.0                            # input pair
YC = 19.0                           # NMOS cascodes
YQ, YM = 30.6, 41.4                 # PMOS cascodes, mirror
X8, X7 = XC - 3.5, XC + 1.5         # PMOS cascodes; the mirror sits 2.38 um left of each
Y_RAIL = 44.2                       # VDDA ntap rail
XS = 27.0                           # reset switch and inverter, NMOS side
XMIM, YMIM, WMIM = 27.6, 21.2, 11.49
XR = 40.3                           # VDDA riser at the right edge






def gate_con(cell, gate, y, up):
    """Poly from the gate's end at y out by 0.3 um, and a contact row centred 0.15 um out."""
    g0, g1 = gate
    s = 1 if up else -1
    box(cell, "poly", g0, y, g1, y + s * 0.3)
    inset = 0.1 if g1 - g0 < 1.5 else 0.25
    polycons(cell, g0 + inset, g1 - inset, y + s * 0.15)
    return y + s * 0.15


def bar(cell, x1, x2, yc):
    """Metal1 gate bar 0.26 um high centred on yc."""
    box(cell, "m1", x1, yc - 0.13, x2, yc + 0.13)


def ptap(ly, top, x, y, w, h):
    place(top, pcell(ly, "ptap1", {"w": "%gu" % w, "l": "%gu" % h}), x, y)


def draw(ly):
    top = ly.create_cell("ctia")

    # substrate ties on VSS: bottom bar, left bar, and a bar between the columns
    # The bars stop 0.3 um short of each other; Metal1 and pSD close the joints.
    ptap(ly, top, 0, 0, 26.0, 1.0)
    ptap(ly, top, 0, 1.3, 1.0, 27.9)
    ptap(ly, top, 25.0, 1.3, 1.0, 16.2)
    for x0 in (0.0, 25.0):
        box(top, "m1", x0 + 0.08, 0.5, x0 + 0.92, 1.8)
        box(top, "psd", x0 - 0.03, 0.5, x0 + 1.03, 1.8)

    # tail: nine 2 x 4 um units, five below and four above, gates joined in poly between rows
    sa, ga = mos(ly, top, "nmosHV", XT, YA, 2.0, 4.0, 5)
    sb, gb = mos(ly, top, "nmosHV", XT, YB, 2.0, 4.0, 4)
    for k, g in enumerate(ga):
        box(top, "poly", g[0], YA + 2.18, g[1], YB - 0.18 if k < 4 else YA + 2.5)
        polycons(top, g[0] + 0.25, g[1] - 0.25, 4.35)
    bar(top, 1.2, ga[4][1] - 0.25, 4.35)                     # NBIAS
    for x in sa[0::2]:                                       # VSS: lower row to the bottom bar
        strip(top, x, 0.9, YA)
    for x in sb[0::2]:                                       # VSS: upper row to the lower row
        via1(top, x, YA + 1.0)
        via1(top, x, YB + 1.0)
        wire(top, "m2", x, YA + 0.755, x, YB + 1.245, 0.3)
    for x in sb[1::2]:                                       # tail: lower row up to the upper row
        via1(top, x, YA + 1.0)
        via1(top, x, YB + 1.0)
        wire(top, "m2", x, YA + 0.755, x, YB + 1.245, 0.3)
        strip(top, x, YB + 2.0, 6.95)
    strip(top, sa[5], YA + 2.0, 6.95)
    y_tail = 7.1                                             # tail bar
    box(top, "m1", sb[1] - 0.08, 6.9, sa[5] + 0.08, 7.3)

    # input pair: twelve 10 x 1 um fingers, A B B A A B B A A B B A, drains on the even strips
    # Each device has three fingers with its drain at the left and three at the right, and
    # both share the centroid on the axis. Dummies of the same finger stand at both ends.
    xp = XC - 8.43
    sp, gp = mos(ly, top, "nmosHV", xp, YP, 10.0, 1.0, 12)
    in_gates = [gp[k] for k in (0, 3, 4, 7, 8, 11)]
    ref_gates = [gp[k] for k in (1, 2, 5, 6, 9, 10)]
    for g in in_gates:
        y_inb = gate_con(top, g, YP + 10.18, True)
    for g in ref_gates:
        y_ref = gate_con(top, g, YP - 0.18, False)
    bar(top, gp[0][0] + 0.05, XS + 3.66, y_inb)              # IN, on to the switch and dummy
    bar(top, gp[1][0] + 0.05, gp[10][1] - 0.05, y_ref)       # VREF
    for xd, side in ((xp - 1.98, 0.9), (xp + 17.16, 25.5)):  # dummies, all on VSS
        sd, gd = mos(ly, top, "nmosHV", xd, YP, 10.0, 1.0, 1)
        yd = gate_con(top, gd[0], YP - 0.18, False)
        box(top, "m1", sd[0] - 0.08, yd - 0.13, sd[1] + 0.08, yd + 0.13)
        for x in sd:
            strip(top, x, yd, YP)
        box(top, "m1", min(side, sd[0] - 0.08), 12.85, max(side, sd[1] + 0.08), 13.15)
    y_pt, y_x1, y_x2 = YP + 1.0, YP + 8.0, YP + 9.0          # tail, x1, x2 lines on Metal2
    for x in sp[1::2]:
        via1(top, x, y_pt)
    wire(top, "m2", sp[1] - 0.15, y_pt, sp[11] + 0.15, y_pt, 0.3)
    for x in (sp[5], sp[7]):                                 # tail down to the tail bar
        via1(top, x, y_tail, m1=False)
        wire(top, "m2", x, y_tail, x, y_pt, 0.3)
    for x in sp[0::4]:
        via1(top, x, y_x1)
    wire(top, "m2", sp[0] - 0.15, y_x1, sp[12] + 0.15, y_x1, 0.3)
    for x in sp[2::4]:
        via1(top, x, y_x2)
    wire(top, "m2", sp[2] - 0.15, y_x2, sp[10] + 0.15, y_x2, 0.3)

    # NMOS cascodes: XM4 (d2) left, XM3 (VOUT) right, alike, 0.6 um apart
    s4, g4 = mos(ly, top, "nmosHV", XC - 10.12, YC, 10.0, 2.0, 4)
    s3, g3 = mos(ly, top, "nmosHV", XC + 0.3, YC, 10.0, 2.0, 4)
    for g in g4 + g3:
        y_ncas = gate_con(top, g, YC + 10.18, True)
    bar(top, 1.4, g3[3][1] - 0.2, y_ncas)                    # NCAS
    y_src, y_drn = YC + 1.0, YC + 9.0
    for s, xr in ((s4, s4[2]), (s3, sp[12])):                # x2 and x1 from the pair
        for x in s[0::2]:
            via1(top, x, y_src)
        wire(top, "m2", s[0] - 0.15, y_src, s[4] + 0.15, y_src, 0.3)
        wire(top, "m2", xr, y_x2 if s is s4 else y_x1, xr, y_src, 0.3)
        for x in s[1::2]:
            via1(top, x, y_drn)
    box(top, "m2", sp[2] - 0.15, y_x2 - 0.245, s4[2] + 0.15, y_x2 + 0.245)   # x2 riser beside its via

    # PMOS cascodes XM8 (d2) and XM7 (VOUT), mirror XM6 and XM5 above, all alike
    s8, g8 = mos(ly, top, "pmosHV", X8, YQ, 10.0, 1.0)
    s7, g7 = mos(ly, top, "pmosHV", X7, YQ, 10.0, 1.0)
    s6, g6 = mos(ly, top, "pmosHV", X8 - 2.38, YM, 2.0, 2.0)
    s5, g5 = mos(ly, top, "pmosHV", X7 - 2.38, YM, 2.0, 2.0)
    for g in g8 + g7:
        y_pcas = gate_con(top, g, YQ - 0.18, False)
    bar(top, 8.0, g7[0][1] - 0.05, y_pcas)                   # PCAS
    for g in g6 + g5:
        y_mg = gate_con(top, g, YM - 0.18, False)
    bar(top, g6[0][0] + 0.2, g5[0][1] - 0.2, y_mg)           # mirror gates, d2
    strip(top, s8[1], YQ + 10.0, y_mg)
    y_dq = YQ + 0.4
    wire(top, "m2", s4[1] - 0.15, y_drn, s8[1] + 0.15, y_drn, 0.3)      # d2
    wire(top, "m2", s8[1], y_drn, s8[1], y_dq, 0.3)
    via1(top, s8[1], y_dq)
    x_vo = 26.29                                             # VOUT riser beside Cf
    wire(top, "m2", s3[1] - 0.15, y_drn, x_vo + 0.15, y_drn, 0.3)      # VOUT
    wire(top, "m2", s7[1], y_drn, s7[1], y_dq, 0.3)
    via1(top, s7[1], y_dq)
    for sq, sm in ((s8, s6), (s7, s5)):                      # p2, p1 over the mirror bar
        via1(top, sq[0], YQ + 9.6)
        via1(top, sm[1], YM + 0.4)
        wire(top, "m2", sq[0], YQ + 9.6, sm[1], YM + 0.4, 0.3)
        strip(top, sm[0], YM + 2.0, Y_RAIL + 0.1)            # VDDA

    # VDDA rail across the top, the PMOS well under the array and the rail
    place(top, pcell(ly, "ntap1", {"w": "39.8u", "l": "1u"}), 1.0, Y_RAIL)
    box(top, "nwell", 6.3, 29.9, 17.2, Y_RAIL)
    box(top, "nwell", 0.38, Y_RAIL - 0.62, 41.42, Y_RAIL + 1.62)
    box(top, "psd", X8 - 2.56, YQ - 0.65, X7 + 1.86, YM + 2.4)

    # reset switch XMRN (IN left, VOUT right) and its charge dummy XMRD (IN on both strips)
    ysn = 17.3
    srn, grn = mos(ly, top, "nmosHV", XS, ysn, 0.6, 0.45)
    srd, grd = mos(ly, top, "nmosHV", XS + 2.5, ysn, 0.3, 0.55)
    for x in srd:
        strip(top, x, ysn + 0.3, y_inb)
    via1(top, srn[1], ysn + 0.3)

    # IN's coupling to RST matched to RSTB's
    # The dummy's two IN strips flank RSTB's gate, the switch's one strip RST's, so RST couples
    # less into IN. A RST fin under the IN bar and the IN strip run down beside RST's poly make
    # the two extracted couplings equal (74 aF each), and their opposite edges cancel.
    strip(top, srn[0], ysn - 0.3, y_inb)
    box(top, "poly", grn[0][0], ysn + 0.6, grn[0][1], y_inb + 0.13)
    y_vs = 19.4
    wire(top, "m2", srn[1], ysn + 0.3, srn[1], y_vs + 0.15, 0.3)
    wire(top, "m2", x_vo - 0.15, y_vs, srn[1] + 0.15, y_vs, 0.3)
    wire(top, "m2", x_vo, y_vs - 0.15, x_vo, y_drn + 0.15, 0.3)

    # inverter below: XMIN under XMRN, XMIP in its own well
    yi = 15.0
    sin_, gin = mos(ly, top, "nmosHV", XS, yi, 0.3, 0.45)
    sip, gip = mos(ly, top, "pmosHV", XS + 3.5, yi, 0.6, 0.4)
    box(top, "poly", grn[0][0], yi + 0.48, grn[0][1], ysn - 0.18)            # RST, both NMOS
    box(top, "poly", gin[0][0], 14.3, gip[0][1], 14.6)                        # RST to XMIP
    box(top, "poly", gin[0][0], 14.3, gin[0][1], yi - 0.18)
    box(top, "poly", gip[0][0], 14.3, gip[0][1], yi - 0.18)
    x_rst = 29.2
    polycon(top, x_rst, 14.45)
    box(top, "m1", x_rst - 0.13, 13.4, x_rst + 0.13, 14.58)
    box(top, "poly", grd[0][0], 16.55, grd[0][1], ysn - 0.18)                 # RSTB contact
    polycon(top, (grd[0][0] + grd[0][1]) / 2, 16.7)
    strip(top, sin_[1], yi + 0.3, 15.76)                                      # RSTB
    box(top, "m1", sin_[1] - 0.08, 15.5, sip[0] + 0.08, 15.76)
    strip(top, sip[0], yi + 0.6, 15.76)
    x_rb = (grd[0][0] + grd[0][1]) / 2
    box(top, "m1", x_rb - 0.08, 15.5, x_rb + 0.08, 16.6)
    box(top, "m1", 25.5, yi, sin_[0] + 0.08, yi + 0.3)                        # XMIN to VSS
    place(top, pcell(ly, "ntap1", {"w": "1u", "l": "1u"}), 32.5, yi)
    box(top, "m1", sip[1] - 0.08, yi, 32.6, yi + 0.6)                         # XMIP to VDDA
    box(top, "m1", 33.4, 15.2, XR + 0.5, 15.8)
    box(top, "m1", XR, 15.2, XR + 0.5, Y_RAIL + 0.5)
    box(top, "nwell", XS + 2.8, 14.3, 34.2, 16.65)

    # Cf: one MIM, bottom plate (Metal5) on IN, top plate (TopMetal1) on VOUT
    place(top, pcell(ly, "cmim", {"w": "%gu" % WMIM, "l": "%gu" % WMIM}), XMIM, YMIM)
    x_is = 26.5                                              # IN's stack on the IN bar
    stack(top, x_is, y_inb)
    box(top, "m5", 26.2, y_inb - 0.3, 27.2, YMIM - 0.2)
    y_tv = 26.0                                              # VOUT's stack and TopVia1
    stack(top, x_vo, y_tv)
    box(top, "m5", x_vo - 0.31, y_tv - 0.31, x_vo + 0.31, y_tv + 0.31)
    box(top, "topvia1", x_vo - 0.21, y_tv - 0.21, x_vo + 0.21, y_tv + 0.21)
    box(top, "tm1", x_vo - 0.63, y_tv - 0.82, XMIM + 0.2, y_tv + 0.82)

    # thick gate oxide over the whole cell
    box(top, "tgo", -0.3, -0.3, 41.7, Y_RAIL + 1.9)

    # ports
    port(top, "m1", "VSS", 2.0, 0.08, 4.0, 0.92, draw=False)
    port(top, "m1", "VDDA", 2.0, Y_RAIL + 0.08, 4.0, Y_RAIL + 0.92, draw=False)
    port(top, "m1", "IN", 25.2, y_inb - 0.13, 26.2, y_inb + 0.13, draw=False)
    port(top, "m2", "VOUT", x_vo - 0.15, 22.0, x_vo + 0.15, 24.0, draw=False)
    port(top, "m1", "VREF", gp[1][0] + 0.05, y_ref - 0.13, gp[1][1], y_ref + 0.13, draw=False)
    port(top, "m1", "RST", x_rst - 0.13, 13.4, x_rst + 0.13, 13.9, draw=False)
    port(top, "m1", "NBIAS", 1.2, 4.22, 2.0, 4.48, draw=False)
    port(top, "m1", "NCAS", 1.4, y_ncas - 0.13, 2.6, y_ncas + 0.13, draw=False)
    port(top, "m1", "PCAS", 8.0, y_pcas - 0.13, 9.0, y_pcas + 0.13, draw=False)
    port(top, "m1", "PBIAS", 2.0, 32.0, 3.0, 32.5)
    return top
