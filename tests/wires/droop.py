"""Droop with one edge on a test wire: droop.py GDS WIRE_SPICE OUT [CORNER]"""
import pathlib
import re
import subprocess
import sys

# The wire steps from VSS to 1.2 V at 10 ms, well into the hold.
EDGE = "Vaggr aggr vss pwl(0 0 10m 0 10.01m 1.2)\n"
UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12}


def wire_capacitances(path):
    pairs = {}
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split()
        if not line.startswith("C") or "AGGR" not in fields[1:3]:
            continue
        other = fields[2] if fields[1] == "AGGR" else fields[1]
        if other == "VSS":
            continue
        value = fields[3]
        pairs[other] = pairs.get(other, 0.0) + float(value[:-1]) * UNITS[value[-1]]
    return pairs


def main():
    # WIRE_SPICE is a test copy's extraction from couple.sh. The wire's capacitances to every
    # net but VSS go into a copy of benches/droop.sp, run on the extracted core of GDS.
    gds, wire, out = sys.argv[1:4]
    corner = sys.argv[4] if len(sys.argv) > 4 else "tt"
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)

    # Net names of the core, as benches/lithe/hold_circuit.sp connects them
    nets = {"HOLD": "hold", "GUARD": "guard", "MID": "mid", "VBGF": "vbgf", "S1": "h_s1",
            "S1B": "h_s1b", "S2": "h_s2", "S2B": "h_s2b", "G": "h_g", "GB": "h_gb"}
    lines = [EDGE]
    for index, (net, farads) in enumerate(sorted(wire_capacitances(wire).items())):
        lines.append(f"Caggr{index} aggr {nets[net]} {farads:.6g}\n")
        print(f"aggr_{net.lower()}_ff = {farads * 1e15:.4g}")
    deck = pathlib.Path("benches/droop.sp").read_text()
    deck = deck.replace("\n.control", "\n" + "".join(lines) + "\n.control", 1)
    (out / "droop_wire.sp").write_text(deck)

    config = pathlib.Path("signoff/lithe_hold.toml").read_text()
    config = config.split("# Planted faults")[0]
    config = re.sub(r'layout = ".*"', f'layout = "{gds}"', config)
    config += (f'\n[[bench]]\nname = "droop_wire"\ndeck = "{out}/droop_wire.sp"\n'
              'post = "python3 benches/held.py"\nas_printed = ["droop_uv"]\n')
    (out / "wire.toml").write_text(config)
    # 70 C, as the droop row is run
    subprocess.run(["signoff", "sim", str(out / "wire.toml"), "droop_wire", "--corner", corner,
                    "--at", "temp=70", "--out", str(out / "run")], check=True)


main()
