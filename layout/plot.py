# Plots the drawn cores from build/layout into doc: lithe_hold.png, the whole core beside its
# switches enlarged, and lithe_bandgap.png, the whole core beside it unshielded
import os
import struct

import klayout.db as db
import klayout.lay as lay

LAYERS = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SIDE = 600
NOFILL = 23
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
EXTBLOCK = (111, 0)


def picture(gds, box, hidden, width=SIDE, height=SIDE):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.expandvars(LAYERS))
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in hidden or layer.source_datatype == NOFILL:
            layer.visible = False
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_box(box)
    return view.get_pixels(width, height)


def side_by_side(left, right, path, width=SIDE, height=SIDE):
    row = width * 4
    left, right = left.to_bytes()[8:], right.to_bytes()[8:]
    pixels = b"".join(left[y * row:(y + 1) * row] + right[y * row:(y + 1) * row] for y in range(height))
    lay.PixelBuffer.from_bytes(struct.pack("<II", 2 * width, height) + pixels).write_png(path)


# The switches are a few um across under a 170 um capacitor, so they get a panel of their
# own, drawn without the TopMetal2 shield. The no-fill markers are left out of both.
GDS = "build/layout/lithe_hold.gds"
side_by_side(picture(GDS, db.DBox(-97, -12, 97, 190), []),
             picture(GDS, db.DBox(-9, -10.5, 9, 6), [TOPMETAL2]), "doc/lithe_hold.png")

# The bandgap core whole, and beside it without its TopMetal1 and TopMetal2 shield, both
# without the EXTBlock markers over its resistors
GDS = "build/layout/lithe_bandgap.gds"
layout = db.Layout()
layout.read(GDS)
box = layout.top_cell().dbbox().enlarged(4, 4)
height = int(SIDE * 1.5)
width = int(height * box.width() / box.height())
side_by_side(picture(GDS, box, [EXTBLOCK], width, height),
             picture(GDS, box, [EXTBLOCK, TOPMETAL1, TOPVIA2, TOPMETAL2], width, height),
             "doc/lithe_bandgap.png", width, height)
