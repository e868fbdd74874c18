# Column layout

import os
import shutil
import sys
import tempfile

import draw_core
from draw_core import db, place
import periphery_cell
import pixel_cell

PIXELS = 16
PER_PIXEL = ["PULSE", "ROW", "IN", "VOUT"]


def draw(ly, pixels=PIXELS):
    top = ly.create_cell("column_array")
    pitch, lines = pixel_cell.lines()
    per = periphery_cell.draw(ly, lines)
    tile = pixel_cell.draw(ly)
    if abs(tile.dbbox().bottom) > 1e-6 or abs(tile.dbbox().top - pitch) > 1e-6:
        raise ValueError("the pixel tile's outline is not its pitch: %s against %g" % (tile.dbbox(), pitch))

    # periphery at the bottom, its pins the column's
    place(top, per, 0.0, 0.0)
    for net, (metal, b) in periphery_cell.pin_boxes(per).items():
        periphery_cell.pin(top, metal, net, b.left, b.bottom, b.right, b.top)

    # pixels abutting at the pitch, pixel 0 on the periphery's top edge
    y0 = per.dbbox().top
    pins = periphery_cell.pin_boxes(tile)
    for k in range(pixels):
        y = y0 + k * pitch
        place(top, tile, 0.0, y)
        for net in PER_PIXEL:
            metal, b = pins[net]
            periphery_cell.pin(top, metal, "%s%d" % (net, k), b.left, b.bottom + y, b.right, b.top + y)
    return top


def main(out, png_dir=None):
    os.makedirs(out, exist_ok=True)
    ly = db.Layout()
    ly.dbu = 0.001
    top = draw(ly)
    gds = os.path.join(out, top.name + ".gds")
    ly.write(gds)
    if png_dir:
        # the column lying on its side, periphery at the left, so that the picture stays readable
        turned = db.Layout()
        turned.read(gds)
        side = turned.create_cell("column_array_side")
        side.insert(db.DCellInstArray(turned.cell("column_array").cell_index(), db.DTrans(3, False, 0, 0)))
        tmp = tempfile.mkdtemp()
        turned.write(os.path.join(tmp, "side.gds"))
        draw_core.snapshot(os.path.join(tmp, "side.gds"), os.path.join(png_dir, "layout_column.png"), size=1400)
        shutil.rmtree(tmp)


# usage: column_cell.py GDS_DIR [PNG_DIR]
if __name__ == "__main__":
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    main(*(sys.argv[1:3] if len(sys.argv) > 1 else ["build/gds"]))
