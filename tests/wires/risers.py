"""Points on the bandgap core's metal5 risers of a, b and x, for labels: risers.py GDS

The drawing labels only its ports, so the test copies name these inner nets where their
risers stand (x = 64, 70 and 93 um, both before and after the shield), at each riser's middle.
"""
import sys

import klayout.db as db

RISERS = {"a": 64.0, "b": 70.0, "x": 93.0}

layout = db.Layout()
layout.read(sys.argv[1])
metal5 = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(67, 0))).merged()
points = []
for net, x in RISERS.items():
    spans = [polygon.bbox().to_dtype(layout.dbu) for polygon in metal5.each()]
    spans = [box for box in spans if abs(box.center().x - x) < 0.01 and box.width() < 0.25]
    tallest = max(spans, key=lambda box: box.height())
    points.append(f"{net} {x} {tallest.center().y:.3f}")
print(" ".join(points))
