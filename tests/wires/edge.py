"""HOLD after an edge on a test wire: edge.py WIRE_SPICE OUT [CORNER]

WIRE_SPICE is a test copy's extraction from couple.sh. The wire's capacitances to VBGF, VBG,
x, a and b go into a copy of the core's extracted netlist (build/layout/lithe_bandgap.spice)
with the wire as one more port. The deck samples: S1 and S2 closed, G open, code 32. The wire
steps from 0 to 1.2 V at 0.2 ms, and HOLD is read against a run with no edge, so the figure
is the edge's alone.
"""
import pathlib
import re
import subprocess
import sys

NETS = ["VBGF", "VBG", "x", "a", "b"]
UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12}

DECK = """* edge: HOLD in a sample, a 1.2 V edge on a wire over the bandgap core at 0.2 ms
.include "{netlist}"
XBIAS vdd 0 h_en h_enb ib_bg ib_gd ib_buf 0 lithe_bias
XBG vdd 0 h_en h_enb ib_bg h_en h_en h_en h_en h_en h_enb vbg vbgf aggr lithe_bandgap_wire
XHOLD vbgf mid hold guard h_en h_enb h_en h_enb h_enb h_en 0 lithe_hold
XGUARD vdd 0 h_en ib_gd hold guard lithe_guard
.options rshunt=1e15
Vdd vdd 0 {{vdd}}
Ven en_s 0 {{vdd}}
Venb enb_s 0 0
Ren en_s h_en 1k
Renb enb_s h_enb 1k
.param edge=0
Vaggr aggr 0 pwl(0 0 0.2m 0 0.20001m {{edge}})
.save v(hold)

.control
set num_threads=1
tran 1u 1.4m
let quiet = v(hold)
alterparam edge=1.2
reset
tran 1u 1.4m
let moved = (v(hold) - tran1.quiet) * 1e6
let size = abs(moved)
meas tran worst_uv max size from=0.2m to=1.4m
meas tran after_100us_uv find moved at=0.3m
meas tran after_400us_uv find moved at=0.6m
meas tran after_1ms_uv find moved at=1.2m
.endc
.end
"""


def couplings(path):
    found = {}
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split()
        if not line.startswith("C") or "AGGR" not in fields[1:3]:
            continue
        other = fields[2] if fields[1] == "AGGR" else fields[1]
        if other in NETS:
            value = fields[3]
            found[other] = found.get(other, 0.0) + float(value[:-1]) * UNITS[value[-1]]
    return found


def main():
    wire, out = sys.argv[1:3]
    corner = sys.argv[3] if len(sys.argv) > 3 else "tt"
    out = pathlib.Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    core = pathlib.Path("build/layout/lithe_bandgap.spice").read_text()
    core = re.sub(r"^\.subckt lithe_bandgap (.*)$", r".subckt lithe_bandgap_wire \1 AGGR", core,
                  count=1, flags=re.M)
    lines = []
    for index, (net, farads) in enumerate(sorted(couplings(wire).items())):
        lines.append(f"Caggr{index} AGGR {net} {farads:.6g}\n")
        print(f"aggr_{net.lower()}_ff = {farads * 1e15:.4g}")
    core = core.replace("\n.ends", "\n" + "".join(lines) + ".ends", 1)
    (out / "bandgap_wire.sp").write_text(core)
    (out / "edge.sp").write_text(DECK.format(netlist=out / "bandgap_wire.sp"))

    # The hold core's configuration gives the corners and a listed cell, lithe_hold, simulated
    # as its schematic, as the bandgap core's tc bench does.
    config = pathlib.Path("signoff/lithe_hold.toml").read_text().split("# Planted faults")[0]
    config = re.sub(r'^(layout|lef) = .*\n', "", config, flags=re.M)
    config += (f'\n[[bench]]\nname = "edge"\ndeck = "{out}/edge.sp"\n'
               'as_printed = ["worst_uv", "after_100us_uv", "after_400us_uv", "after_1ms_uv"]\n')
    (out / "edge.toml").write_text(config)
    subprocess.run(["signoff", "sim", str(out / "edge.toml"), "edge", "--corner", corner,
                    "--out", str(out / "run")], check=True)


main()
