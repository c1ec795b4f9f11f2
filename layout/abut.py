"""Drawn cores against their neighbours: abut.py OUT CELL.gds [CELL.gds ...]

Two checks of each cell, with its LEF abstract beside its GDS:
- margin: every layer keeps its margin inside the outline (2 um, TopMetal2 5 um; layout/*.tcl
  says why), but for the ports' shapes in the LEF and the fill markers;
- drc: four copies 2 by 2 at the abstract's pitch, whose middle meets every side and corner
  of the cell, checked by the kit's KLayout deck as signoff checks a cell: the main rules flat
  and deep, and the remaining rules.
Exits 1 if either finds an error.
"""
import os
import pathlib
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

DRC = pathlib.Path(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc"))
RUNS = {
    "back": ("ihp-sg13g2.drc", ["run_mode=flat", "no_feol=true"]),
    "extra": ("rule_decks/sg13g2_maximal.drc", ["run_mode=flat"]),
    "front": ("ihp-sg13g2.drc", ["run_mode=deep", "no_beol=true", "no_offgrid=true",
                                 "no_angle=true", "no_pin=true", "no_forbidden=true"]),
}
MARGIN = 2.0
MARGINS = {134: 5.0}
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126,
          "TopMetal2": 134}
# NoMetFiller, the boundary, texts, and the nofill, pin and text purposes
MARKERS = {(160, 0), (189, 4), (63, 0)}
PURPOSES = {2, 23, 25}


def abstract(lef):
    text = lef.read_text()
    x, y = map(float, re.search(r"ORIGIN (\S+) (\S+) ;", text).groups())
    width, height = map(float, re.search(r"SIZE (\S+) BY (\S+) ;", text).groups())
    pins = {}
    for block in re.findall(r"\n  PIN .*?\n  END ", text, re.S):
        for layer, rects in re.findall(r"LAYER (\S+) ;((?:\s*RECT [^;]+;)+)", block):
            for rect in re.findall(r"RECT ([^;]+);", rects):
                pins.setdefault(METALS[layer], []).append(db.DBox(*map(float, rect.split())))
    return db.DBox(-x, -y, width - x, height - y), pins


def margin(layout, box, pins):
    um = layout.dbu
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in MARKERS or info.datatype in PURPOSES:
            continue
        inside = box.enlarged(-MARGINS.get(info.layer, MARGIN), -MARGINS.get(info.layer, MARGIN))
        shapes = db.Region(layout.top_cell().begin_shapes_rec(index))
        out = shapes - db.Region(inside.to_itype(um))
        for pin in pins.get(info.layer, []):
            out -= db.Region(pin.to_itype(um))
        if not out.is_empty():
            where = out.bbox().to_dtype(um)
            found.append(f"{info.layer}/{info.datatype} {out.area() * um * um:.3f} um2 in "
                         f"({where.left:.3f}, {where.bottom:.3f}; {where.right:.3f}, {where.top:.3f})")
    return found


def array(layout, box, out):
    cell = layout.top_cell()
    top = layout.create_cell(f"{cell.name}_abut")
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(), db.DVector(box.width(), 0),
                                 db.DVector(0, box.height()), 2, 2))
    path = out / f"{top.name}.gds"
    layout.write(str(path))
    return path, top.name


def errors(report):
    counts = {}
    for item in ElementTree.parse(report).getroot().iter("item"):
        rule = item.findtext("category").strip("'")
        counts[rule] = counts.get(rule, 0) + 1
    return counts


def main(out, sources):
    out = pathlib.Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    failed = False
    for source in map(pathlib.Path, sources):
        layout = db.Layout()
        layout.read(str(source))
        box, pins = abstract(source.with_suffix(".lef"))
        name = layout.top_cell().name
        print(f"{name}: outline {box.width():.3f} by {box.height():.3f} um")
        found = margin(layout, box, pins)
        failed |= bool(found)
        print(f"  margin: {len(found)} layers too near the edge")
        for line in found:
            print(f"    {line}")
        gds, top = array(layout, box, out)
        for run, (deck, switches) in RUNS.items():
            report = out / f"{top}_{run}.lyrdb"
            command = ["klayout", "-b", "-r", str(DRC / deck)]
            for option in [f"input={gds}", f"report={report}", f"topcell={top}",
                           f"top_cell={top}", "thr=1", "threads=1", "log=/dev/null",
                           "no_recommended=false", *switches]:
                command += ["-rd", option]
            with open(out / f"{top}_{run}.log", "w") as log:
                subprocess.run(command, cwd=out, stdout=log, stderr=subprocess.STDOUT, check=True)
            counts = errors(report)
            failed |= bool(counts)
            found = ", ".join(f"{rule} {count}" for rule, count in sorted(counts.items()))
            print(f"  drc {run}: {sum(counts.values())} errors{': ' + found if found else ''}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
