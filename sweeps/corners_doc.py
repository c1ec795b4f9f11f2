#!/usr/bin/env python3
"""Writes one section of doc/corners.rst (make corners, make crossings)."""
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc/corners.rst"

TITLE = "Corners and crossings"
INTRO = """\
This page is written by sweeps/corners_doc.py from the spec tables that signoff leaves in
build/corners (``make corners``) and build/crossings (``make crossings``). The Netlist column
names the blocks that each run simulated from their extracted layout, as its cells.spice
records them; the other blocks are schematics. signoff's own status reads "on the schematic"
whenever any block of a bench is a schematic, which every bench here has, so the status alone
does not tell an extracted hold core from a schematic one. A run that gave no figure is listed
with signoff's reason. Regenerate with the make target, never by hand.
"""

SECTIONS = {
    "corners": ("Corners and mismatch", """\
``make corners`` runs the whole, startup, tm10, droop and tc benches at tt, slow_cold and
fast_hot (``signoff sim sweeps/corners.toml whole startup tm10 droop tc``), with five
fixed-seed mismatch samples of the whole circuit at each corner and the tc bench's ten at tt.
"""),
    "crossings": ("Crossings", """\
``make crossings`` runs each block's shortest bench once at the crossings of the
specification's ranges (``signoff sim sweeps/crossings.toml``): slow_cold, fast and hot at
2.7 V (fast_hot_low), slow MOS with fast passives (ss_bcs) and fast MOS with slow passives
(ff_wcs), the skewed MOS corners at 3.6 V with the logic rail at 1.08 V (sf_wide, fs_wide),
and the level shifters' hardest case, sf and ss MOS at 3.6 V and 0 C with the logic rail at
1.08 V (sf_cold_wide, ss_cold_wide). The whole and tm10 benches run at fast_hot_low and
ff_wcs. sweeps/crossings.toml defines these corners and the level shifters' own rows, which
the seqtest bench measures with 100 fF on every output.

signoff sim's corner list takes the place of each row's own corners, so the rows that the
specification sets at tt alone (function_typ, supply_current, tc_stretch) are judged here at
the crossings as well, against a limit that the specification does not set there.
"""),
}

# folders of each section's runs, under build
RUNS = {
    "corners": ["corners"],
    "crossings": ["crossings/blocks", "crossings/whole"],
}

CONFIGS = {
    "corners": ROOT / "sweeps/corners.toml",
    "crossings": ROOT / "sweeps/crossings.toml",
}

EXTRACTED = re.compile(r"(?m)^\* (\w+), extracted by ")


class DocError(Exception):
    pass


def read_table(folder):
    """The rows of signoff's table.md as dicts, and values.csv grouped by row."""
    table = folder / "spec/table.md"
    values = folder / "spec/values.csv"
    if not table.is_file() or not values.is_file():
        raise DocError(f"{folder} holds no spec/table.md and spec/values.csv; run the make "
                       "target first")
    lines = [line for line in table.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2:
        raise DocError(f"{table} has no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise DocError(f"{table}: a row has {len(cells)} cells, the header {len(header)}")
        rows.append(dict(zip(header, cells)))
    figures = {}
    with open(values, newline="") as handle:
        for record in csv.DictReader(handle):
            figures.setdefault(record["row"], []).append(record)
    return rows, figures


def list_table(header, rows, widths):
    out = [".. list-table::", "   :header-rows: 1", f"   :widths: {widths}", ""]
    for row in [header, *rows]:
        out.append(f"   * - {row[0]}")
        out += [f"     - {cell}" for cell in row[1:]]
    return out


def row_benches(config):
    """Each row's bench, from the figures of the configuration and the files it includes."""
    benches = {}
    path = config
    while path:
        data = tomllib.loads(path.read_text())
        for spec in data.get("spec", []):
            benches.setdefault(spec["name"], spec["figure"].split(".")[0])
        path = ROOT / data["include"] if "include" in data else None
    return benches


def netlist(folder, bench, record):
    """The extracted blocks of one run, from the cells.spice in its run folder."""
    run = folder / "spec" / bench / re.sub(r"[ =]", "_", record["where"])
    cells = run / "cells.spice"
    if not cells.is_file():
        return f"{record['netlist']} (no {cells.relative_to(ROOT)})"
    extracted = EXTRACTED.findall(cells.read_text())
    return f"{', '.join(extracted)} extracted" if extracted else "schematic"


def section(kind):
    title, text = SECTIONS[kind]
    benches = row_benches(CONFIGS[kind])
    out = [title, "-" * len(title), "", text.rstrip(), ""]
    summary = []
    details = []
    for name in RUNS[kind]:
        folder = ROOT / "build" / name
        rows, figures = read_table(folder)
        summary += [[row["Row"], row["Limit"], f"{row['Worst']} {row['Unit']}".strip(),
                     row["Where"], row["Status"]] for row in rows]
        for row, records in figures.items():
            details.append(f"{row}:")
            details.append("")
            details += list_table(["Where", "Figure", "Netlist"],
                                  [[r["where"], f"{r['value']} {r['unit']}".strip(),
                                    netlist(folder, benches[row], r)] for r in records],
                                  "40 30 30")
            details.append("")
    out += list_table(["Row", "Limit", "Worst", "Where", "Status"], summary, "40 12 12 16 20")
    out.append("")
    out += details
    return "\n".join(out)


def split_sections(text):
    """The existing generated sections by kind."""
    found = {}
    for kind, (title, _) in SECTIONS.items():
        start = text.find(f"\n{title}\n{'-' * len(title)}\n")
        if start < 0:
            continue
        ends = [text.find(f"\n{other}\n{'-' * len(other)}\n", start + 1)
                for other, _ in SECTIONS.values()]
        ends = [end for end in ends if end > start]
        found[kind] = text[start + 1:min(ends) if ends else len(text)].rstrip()
    return found


def main(kind):
    if kind not in SECTIONS:
        raise DocError(f"unknown section {kind}; use one of {', '.join(SECTIONS)}")
    sections = split_sections(DOC.read_text()) if DOC.exists() else {}
    sections[kind] = section(kind)
    parts = [TITLE, "=" * len(TITLE), "", INTRO.rstrip(), ""]
    for name in SECTIONS:
        parts += [sections.get(name, f"{SECTIONS[name][0]}\n{'-' * len(SECTIONS[name][0])}\n\n"
                                     "Not run yet."), ""]
    DOC.write_text("\n".join(parts))
    print(f"wrote the {kind} section of {DOC.relative_to(ROOT)}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) == 2 else "")
    except DocError as error:
        sys.exit(f"error: {error}")
