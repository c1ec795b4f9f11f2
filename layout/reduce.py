"""Reduces Magic's extraction of the bandgap core to the netlist that the benches simulate.

Four steps, each of which keeps the match with the schematic:
- the dummies, every terminal on VSS, go as LVS drops them, since a dummy npn13G2's inner
  nodes leave the matrix singular in some mismatch samples;
- selft=0 goes back on every npn13G2 unit, since no drawing holds it and the units'
  self-heating stops the operating point at fast_hot;
- the fingers of one MOS, in parallel with the same gate, bulk and length, become one device
  with their widths, junctions and count summed, as the schematic writes it;
- a coupling capacitor under 1 fF becomes two capacitors to VSS, one on each of its nets, so
  every net keeps its whole capacitance. The thousands of tiny couplings otherwise fill the
  matrix, and a transient of the core runs 28 times slower than the schematic's.
"""
import re
import sys
from collections import defaultdict

THRESHOLD = 1e-15
MOS = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) (sg13_hv_[np]mos) ad=(\S+)p pd=(\S+)u "
                 r"as=(\S+)p ps=(\S+)u w=(\S+)u l=(\S+)u pre_layout=0$")
NPN = re.compile(r"^X\S+ \S+ \S+ \S+ \S+ npn13g2 nx=1$")
DUMMY = re.compile(r"^X\S+ (VSS )+(npn13g2|rppd) ")


def reduce(lines):
    body, devices, grounded = [], {}, defaultdict(float)
    counts = {"npn": 0, "dummies": 0, "fingers": 0, "couplings": 0}
    for line in lines:
        if DUMMY.match(line):
            counts["dummies"] += 1
            continue
        mos = MOS.match(line)
        if mos:
            name, drain, gate, source, bulk, kind, ad, pd, as_, ps, w, l = mos.groups()
            key = (min(drain, source), max(drain, source), gate, bulk, kind, l)
            sums = devices.setdefault(key, [0.0] * 5 + [0])
            for k, value in enumerate((w, ad, pd, as_, ps)):
                sums[k] += float(value)
            sums[5] += 1
            counts["fingers"] += 1
            continue
        if NPN.match(line):
            body.append(line + " selft=0")
            counts["npn"] += 1
            continue
        if line.startswith("C"):
            name, first, second, value = line.split()[:4]
            if float(value) < THRESHOLD and "VSS" not in (first, second):
                grounded[first] += float(value)
                grounded[second] += float(value)
                counts["couplings"] += 1
                continue
        if line.startswith(".ends"):
            for k, (key, sums) in enumerate(devices.items()):
                drain, source, gate, bulk, kind, l = key
                w, ad, pd, as_, ps, fingers = sums
                body.append(f"XM{k} {drain} {gate} {source} {bulk} {kind} ad={ad:.6g}p "
                            f"pd={pd:.6g}u as={as_:.6g}p ps={ps:.6g}u w={w:.6g}u l={l}u "
                            f"ng={fingers}")
            for k, (net, value) in enumerate(sorted(grounded.items())):
                body.append(f"Cg{k} {net} VSS {value:.6g}")
        body.append(line)
    return body, counts, len(devices)


def main(source, target):
    lines = open(source).read().splitlines()
    body, counts, merged = reduce(lines)
    if counts["npn"] != 36 or not merged:
        sys.exit(f"reduce: {source} holds {counts['npn']} npn13G2 units and {merged} MOS, "
                 "not the bandgap core")
    with open(target, "w") as out:
        out.write("* Reduced by layout/reduce.py from Magic's extraction\n")
        out.write("\n".join(body) + "\n")
    print(f"reduce: {counts['dummies']} dummies dropped, {counts['npn']} npn units, "
          f"{counts['fingers']} fingers into {merged} MOS, "
          f"{counts['couplings']} couplings under 1 fF to VSS")


if __name__ == "__main__":
    main(*sys.argv[1:3])
