# Read line sink layout

from draw_core import box, pcell, place, wire, via1, port, mos, strip
from ctia_bias_cell import gate_contacts

# NMOS row at the bottom over its VSS tap, PMOS mirror above in a VDDA well; every device is
# a 2/4 um finger, the core's unit. All x and y in um.
YP = 4.9                            # PMOS diffusion, 2.28 um over the NMOS gate poly
XP = -2.0                           # PMOS drains land on the NMOS gate bar


def draw(ly):
    top = ly.create_cell("read_sink")

    # diode and sinks: strips nsink, VSS, READ, VSS, so XMD is one finger and XMS1, XMS2 two
    sn, gn = mos(ly, top, "nmosHV", 0.0, 0.0, 2.0, 4.0, ng=3)
    for g in gn:
        gate_contacts(top, g, 2.0, True, bar=False)
    y_ng = 2.33
    box(top, "m1", sn[0] - 0.08, y_ng - 0.13, gn[-1][1] - 0.2, y_ng + 0.13)
    strip(top, sn[0], 2.0, y_ng)
    place(top, pcell(ly, "ptap1", {"w": "14u", "l": "1u"}), -0.3, -1.6)
    for x in (sn[1], sn[3]):
        strip(top, x, -0.7, 0.0)
    x_end = 18.6
    via1(top, sn[2], 1.0)
    wire(top, "m2", sn[2] - 0.15, 1.0, x_end, 1.0, 0.3)

    # mirror from PBIAS, four units: strips VDDA, nsink, VDDA, nsink, VDDA
    sp, gp = mos(ly, top, "pmosHV", XP, YP, 2.0, 4.0, ng=4)
    for g in gp:
        gate_contacts(top, g, YP + 2.0, True, bar=False)
    y_pb = YP + 2.33
    box(top, "m1", gp[0][0] + 0.2, y_pb - 0.13, gp[-1][1] - 0.2, y_pb + 0.13)
    for x in (sp[1], sp[3]):
        strip(top, x, y_ng - 0.13, YP)

    # VDDA: sources on Metal2 to the tap row over the gate bar
    y_vd, x_up, y_tap = YP + 1.0, 17.0, YP + 2.9
    for x in (sp[0], sp[2], sp[4]):
        via1(top, x, y_vd)
    wire(top, "m2", sp[0] - 0.15, y_vd, x_up + 0.15, y_vd, 0.3)
    wire(top, "m2", x_up, y_vd - 0.15, x_up, y_tap + 0.5, 0.3)
    place(top, pcell(ly, "ntap1", {"w": "20.2u", "l": "1u"}), XP - 0.6, y_tap)
    via1(top, x_up, y_tap + 0.5, m1=False)
    box(top, "nwell", XP - 1.3, YP - 0.62, XP + 20.84, y_tap + 1.7)
    box(top, "tgo", XP - 1.3, -2.2, x_end, y_tap + 1.7)

    # ports 5 um apart, where the periphery takes each up
    port(top, "m1", "VSS", 0.0, -1.5, 2.0, -0.7, draw=False)
    port(top, "m1", "PBIAS", 5.5, y_pb - 0.13, 6.5, y_pb + 0.13, draw=False)
    port(top, "m1", "VDDA", 10.0, y_tap + 0.1, 12.0, y_tap + 0.9, draw=False)
    port(top, "m2", "READ", x_end - 1.0, 0.85, x_end, 1.15, draw=False)
    return top
