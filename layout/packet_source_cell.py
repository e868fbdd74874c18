# Packet source layout

from draw_core import box, pcell, place, wire, via1, polycon, port, stack, switch_pair
import klayout.db as db

# M1's eight 0.75/20 um units as eight rows of one gate between two dummy rows, run up and
# back so that each row's end strip meets the next row's; the switches M2 and M3 stand upright
# at the left in their VB well with C_D over them, as in the subtractor. All x and y in um.
HR, LG = 0.75, 20.0                 # unit finger and gate length
GX = 0.34                           # gate's left edge
XL, XR = 0.15, 20.53                # left and right diffusion strips
WR = 20.68                          # row's diffusion width
KINDS = ["dummy"] + ["m1"] * 8 + ["dummy"]


def rows():
    """Lower edge of each row's diffusion: 0.3 um between unit rows, 0.9 um beside a dummy."""
    ys, y = [], 0.0
    for i, kind in enumerate(KINDS):
        ys.append(y)
        nxt = KINDS[i + 1] if i + 1 < len(KINDS) else None
        y += HR + (0.9 if "dummy" in (kind, nxt) else 0.3)
    return ys


def draw(ly):
    top = ly.create_cell("packet_source")
    ys = rows()
    y_lo, y_hi = ys[1], ys[-2] + HR
    unit = pcell(ly, "pmosHV", {"w": "%gu" % HR, "l": "%gu" % LG, "ng": 1})
    for yr in ys:
        place(top, unit, 0, yr)
    box(top, "psd", -0.18, ys[0] - 0.4, WR + 0.18, ys[-1] + HR + 0.4)

    # VGS1: one poly column, contacted in both dummy gaps
    box(top, "poly", GX, y_lo - 0.48, GX + LG, y_hi + 0.48)
    for x in (GX + 5.0, GX + 15.0):
        polycon(top, x, y_lo - 0.33)
        polycon(top, x, y_hi + 0.33)
    box(top, "m1", 0.45, y_lo - 0.48, GX + LG, y_lo - 0.18)
    box(top, "m1", 0.45, y_hi + 0.18, GX + LG, y_hi + 0.48)

    # series chain up and back: rows 1 and 2 share their right strip (N1), 2 and 3 their left (N2) ...
    m1 = list(range(1, 9))
    for a, b in zip(m1[:-1], m1[1:]):
        x = XR if a % 2 else XL
        box(top, "m1", x - 0.08, ys[a], x + 0.08, ys[b] + HR)

    # dummy rows: gate and diffusion on VDDM, with an ntap row outside
    xr = XR + 1.0
    for yr, s in ((ys[0], -1), (ys[-1] + HR, 1)):
        box(top, "poly", GX, yr, GX + LG, yr + s * 0.42)
        for x in (GX + 5.0, GX + 15.0):
            polycon(top, x, yr + s * 0.27)
        box(top, "m1", XL - 0.08, yr - s * 0.05, xr + 0.4, yr + s * 0.7)
        place(top, pcell(ly, "ntap1", {"w": "%gu" % WR, "l": "1u"}), 0, yr + s * 0.6 - (1.0 if s < 0 else 0))
    box(top, "m1", xr, ys[0] - 0.7, xr + 0.4, ys[-1] + HR + 0.7)
    box(top, "m1", XL - 0.08, ys[0], XL + 0.08, ys[1] + HR)                  # VDDM to the first unit
    y_nw0, y_nw1 = ys[0] - 2.3, ys[-1] + HR + 2.3
    for lay in ("nwell", "tgo"):
        box(top, lay, -0.7, y_nw0, WR + 0.7, y_nw1)

    # switches M3 (VB, PH) and M2 (IN, PHB) sharing drain D, and C_D, out to the last unit
    yd = ys[8] + HR / 2                             # D's line from the last unit's left strip
    ax, ay, ws, sp, gy = switch_pair(ly, top, yd, XL)

    # IN: the top strip up past the plate, on to Metal5
    y_in = yd + 2.3
    box(top, "m1", ax, ay + 2 * sp + 0.07, ax + ws, y_in + 0.2)
    stack(top, ax + ws / 2, y_in)

    # ports
    port(top, "m1", "VDDM", xr, ys[0] - 0.7, xr + 0.4, ys[0] + 0.3, draw=False)
    port(top, "m1", "VGS1", GX + LG - 1.0, y_lo - 0.48, GX + LG, y_lo - 0.18, draw=False)
    port(top, "m1", "VB", ax - 0.42, ay - 1.67, ax + 0.42, ay - 0.73, draw=False)
    port(top, "m1", "IN", ax, yd + 1.4, ax + ws, yd + 1.8, draw=False)
    port(top, "m1", "PH", ax - 0.6, gy[0] - 0.13, ax - 0.18, gy[0] + 0.13, draw=False)
    port(top, "m1", "PHB", ax - 0.6, gy[1] - 0.13, ax - 0.18, gy[1] + 0.13, draw=False)
    return top
