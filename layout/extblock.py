"""Add EXTBlock (111/0) around every rppd body; Magic's GDS output lacks it."""

import sys

import klayout.db as db

ENCLOSURE = 0.18
MIN_SPACE = 0.31


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    um = lambda value: int(round(value / layout.dbu))

    def region(layer, datatype):
        index = layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    # rppd as the deck sees it: resistor poly under pSD and SalBlock
    poly = (region(5, 0) + region(128, 0)).merged()
    body = region(128, 0) & region(14, 0) & region(28, 0)
    strips = poly.interacting(body)

    # Each strip's box grown by the enclosure, then gaps under the EXTBlock
    # space closed so that neighbouring strips share one shape.
    blocks = db.Region([polygon.bbox() for polygon in strips.each()])
    blocks = blocks.sized(um(ENCLOSURE)).merged()
    half = um(MIN_SPACE / 2) + 1
    blocks = blocks.sized(half).sized(-half).merged()

    top.shapes(layout.layer(111, 0)).insert(blocks)
    layout.write(target)
    print(f"extblock: {blocks.count()} shapes over {strips.count()} strips")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else sys.argv[1])
