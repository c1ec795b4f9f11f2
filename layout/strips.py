"""Gaps and centroids of the bandgap core's resistor array, from its GDS: strips.py GDS

KLayout joins the heads of the 2 um rppd strips through poly and metal1 to metal5. Outside
the dummies, whose heads are both on VSS, the strips form one chain from a through both
halves of R2 and their trim segments to b, and R1 on to c. The chain is read from its
15.28 um end (A0) and cut into segments by their strip counts. Each strip's two long edges
face a gap to the next strip body beside it, and each half's centroid is the length-weighted
mean of its strips' centres, measured from the middle of the array.
"""
import sys
from collections import Counter, defaultdict

import klayout.db as db

# segments in chain order from a: name, strips, length in um
CHAIN = [("A0", 1, 15.28), ("A1", 1, 30.21), ("A2", 1, 60.07), ("A3", 2, 59.76),
         ("A4", 4, 59.61), ("A5", 8, 59.53), ("R2A", 10, 59.45), ("R2B", 10, 59.45),
         ("B5", 8, 59.53), ("B4", 4, 59.61), ("B3", 2, 59.76), ("B2", 1, 60.07),
         ("B1", 1, 30.21), ("B0", 1, 15.28), ("R1", 7, 59.45)]
HALVES = {"A": ["R2A", "A5", "A4", "A3", "A2", "A1", "A0"],
          "B": ["R2B", "B5", "B4", "B3", "B2", "B1", "B0"]}
GROUPS = ["R1", "R2A", "R2B", "A5", "B5", "A4", "B4", "A3", "B3", "A2", "B2", "A1", "B1", "A0", "B0"]
POLY, RESISTOR, PSD, SALBLOCK = (5, 0), (128, 0), (14, 0), (28, 0)
WIRING = [(6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)]


def extract(path):
    layout = db.Layout()
    layout.read(path)
    net = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, layout.top_cell(), []))
    layer = {spec: net.make_layer(layout.layer(*spec), f"layer{spec[0]}")
             for spec in [POLY, RESISTOR, PSD, SALBLOCK] + WIRING}
    body = layer[RESISTOR] & layer[PSD] & layer[SALBLOCK]
    conductor = (layer[POLY] + layer[RESISTOR]) - body
    net.register(conductor, "conductor")
    stack = [conductor] + [layer[spec] for spec in WIRING]
    for lower, upper in zip(stack, stack[1:]):
        net.connect(lower)
        net.connect(lower, upper)
    net.connect(stack[-1])
    net.extract_netlist()
    um = layout.dbu
    strips = []
    for polygon in body.merged().each():
        box = polygon.bbox()
        if abs(box.width() * um - 2.0) > 0.01:
            continue
        x, length = box.center().x * um, box.height() * um
        ends = [net.probe_net(conductor, db.DPoint(x, (y + step) * um))
                for y, step in ((box.bottom, -0.05 / um), (box.top, 0.05 / um))]
        ends = [end.cluster_id if end else None for end in ends]
        strips.append({"box": box, "x": x, "length": length, "ends": ends})
    return strips, um


def chain(strips):
    links = defaultdict(list)
    live = [strip for strip in strips if strip["ends"][0] != strip["ends"][1]]
    for strip in live:
        for end in strip["ends"]:
            links[end].append(strip)
    tips = [end for end, held in links.items() if len(held) == 1]
    start = next(end for end in tips if links[end][0]["length"] < 20)
    order, node, previous = [], start, None
    while True:
        step = [strip for strip in links[node] if strip is not previous]
        if not step:
            break
        previous = step[0]
        order.append(previous)
        node = [end for end in previous["ends"] if end != node][0]
    if len(order) != sum(count for name, count, length in CHAIN):
        sys.exit(f"strips: a chain of {len(order)} strips, not the core's")
    k = 0
    for name, count, length in CHAIN:
        for strip in order[k:k + count]:
            if abs(strip["length"] - length) > 0.01:
                sys.exit(f"strips: {name} strip of {strip['length']:.2f} um, not {length} um")
            strip["group"] = name
        k += count


def gaps(strips, um):
    for strip in strips:
        box = strip["box"]
        sides = []
        for way in (-1, 1):
            beside = [other["box"] for other in strips if other is not strip
                      and other["box"].bottom < box.top and other["box"].top > box.bottom
                      and (other["box"].center().x - box.center().x) * way > 0]
            if beside:
                edge = box.left if way < 0 else box.right
                sides.append(round(min(abs(edge - (b.right if way < 0 else b.left)) for b in beside) * um, 3))
        strip["gaps"] = sides


def main(path):
    strips, um = extract(path)
    chain(strips)
    gaps(strips, um)
    centre = (min(s["x"] for s in strips) + max(s["x"] for s in strips)) / 2
    print(f"{len(strips)} strips of 2 um, {sum('group' not in s for s in strips)} dummies")
    for group in GROUPS:
        faced = Counter(gap for s in strips if s.get("group") == group for gap in s["gaps"])
        text = ", ".join(f"{count} at {gap:.2f} um" for gap, count in sorted(faced.items()))
        print(f"{group}: {sum(faced.values())} long edges, {text}")
    for half, names in HALVES.items():
        members = [s for s in strips if s.get("group") in names]
        weight = sum(s["length"] for s in members)
        moment = sum(s["length"] * (s["x"] - centre) for s in members)
        print(f"half {half} centroid {moment / weight:+.3f} um from the middle ({weight:.1f} um of strip)")


if __name__ == "__main__":
    main(sys.argv[1])
