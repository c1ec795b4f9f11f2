# Plots build/layout/lithe_hold.gds into doc/lithe_hold.png, the whole core beside its switches enlarged
import os
import struct

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/lithe_hold.gds"
PNG = "doc/lithe_hold.png"
LAYERS = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SIDE = 600
NOFILL = 23
TOPMETAL2 = (134, 0)


def picture(box, hidden):
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(os.path.expandvars(LAYERS))
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in hidden or layer.source_datatype == NOFILL:
            layer.visible = False
    view.max_hier()
    view.zoom_box(box)
    return view.get_pixels(SIDE, SIDE).to_bytes()[8:]


# The switches are a few um across under a 170 um capacitor, so they get a panel of their
# own, drawn without the TopMetal2 shield. The no-fill markers are left out of both.
whole = picture(db.DBox(-95, -8, 95, 186), [])
switches = picture(db.DBox(-8, -5, 9, 6), [TOPMETAL2])
row = SIDE * 4
pixels = b"".join(whole[y * row:(y + 1) * row] + switches[y * row:(y + 1) * row] for y in range(SIDE))
lay.PixelBuffer.from_bytes(struct.pack("<II", 2 * SIDE, SIDE) + pixels).write_png(PNG)
