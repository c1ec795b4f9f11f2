#!/usr/bin/env python3
"""Writes doc/electrical.rst, the datasheet's electrical table, from the reports that
signoff run leaves in build/signoff (make datasheet)."""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc/electrical.rst"
CORNERS = ["tt", "slow_cold", "fast_hot"]
EXTRACTED = re.compile(r"(?m)^\* (\w+), extracted by ")
LOGS = ["run.log", "post.log", "command.log"]

HEADER = """\
.. Written by doc/electrical.py from build/signoff (make datasheet). Do not edit by hand.

The figures come from ``signoff run`` of signoff/lithe.toml (the whole IP), of
signoff/lithe_hold.toml and of signoff/lithe_bandgap.toml on this tree. Typical is tt (tt MOS
and passives, 3.0 V, 27 C), and minimum and maximum are over tt, slow_cold (ss, wcs, 2.7 V,
0 C) and fast_hot (ff, bcs, 3.6 V, 70 C). The droop rows run at 70 C at every corner. The
last column names the bench and the netlists that it simulated, read from the run's own
cells.spice. Model figures are estimates from block runs at the corner.
"""


class DocError(Exception):
    pass


class Runs:
    """The figures that one signoff run printed, by bench and run folder."""

    def __init__(self, folder):
        self.folder = folder
        if not (folder / "report.json").is_file():
            raise DocError(f"{folder} holds no report.json; run make signoff first")

    def run(self, bench, where):
        run = self.folder / "spec" / bench / where
        if not run.is_dir():
            raise DocError(f"{run} is missing")
        return run

    def figure(self, bench, where, name):
        run = self.run(bench, where)
        found = []
        for log in LOGS:
            if (run / log).is_file():
                found += re.findall(rf"(?m)^{name} = (\S+)$", (run / log).read_text(errors="replace"))
        if len(found) != 1:
            raise DocError(f"{run} prints {name} {len(found)} times")
        try:
            return float(found[0])
        except ValueError as error:
            raise DocError(f"{run}: {name} = {found[0]} is not a number") from error

    def samples(self, bench, where):
        runs = sorted(self.folder.glob(f"spec/{bench}/{where}_sample_*"))
        if not runs:
            raise DocError(f"no mismatch samples of {bench} at {where} under {self.folder}")
        return [path.name for path in runs]

    def netlists(self, bench, where):
        cells = self.run(bench, where) / "cells.spice"
        if not cells.is_file():
            raise DocError(f"{cells} is missing")
        extracted = EXTRACTED.findall(cells.read_text(errors="replace"))
        if not extracted:
            return "schematic"
        return " and ".join(extracted) + " extracted, other blocks schematic"


def number(value, digits):
    return f"{value:.{digits}f}"


def spread(runs, bench, name, suffix="", digits=1, scale=1.0):
    """Least, tt and greatest of one figure over the corners."""
    values = {corner: runs.figure(bench, corner + suffix, name) * scale for corner in CORNERS}
    return [number(min(values.values()), digits), number(values["tt"], digits),
            number(max(values.values()), digits)]


def sampled(runs, bench, name, where, digits=1):
    """Least and greatest of one figure over the mismatch samples at where."""
    values = [runs.figure(bench, sample, name) for sample in runs.samples(bench, where)]
    return [number(min(values), digits), "", number(max(values), digits)], len(values)


def over_loads(runs, bench, name, loads, digits=1):
    """Least over every corner and load, the worst load at tt, and the greatest."""
    values = {(corner, load): runs.figure(bench, f"{corner}_cload_{load}", name)
              for corner in CORNERS for load in loads}
    typical = min(values[("tt", load)] for load in loads)
    return [number(min(values.values()), digits), number(typical, digits),
            number(max(values.values()), digits)]


def pairs(runs, bench, first, second, suffix="", digits=1):
    """Least, tt and greatest of two figures, each cell holding both."""
    one = spread(runs, bench, first, suffix, digits)
    two = spread(runs, bench, second, suffix, digits)
    return [f"{a} and {b}" for a, b in zip(one, two)]


def rows(ip, hold, core):
    """The table, row by row: parameter, min, typ, max, unit, limit, run and source."""
    droop_source = f"droop, {hold.netlists('droop', 'tt_temp_70')}"
    table = []

    def add(label, values, unit, limit, source):
        table.append([label, *values, unit, limit, source])

    whole = f"whole, {ip.netlists('whole', 'tt')}"
    add("Output voltage error from 1.200 V after the trim at 27 C, two refreshes",
        spread(ip, "whole", "vout_error_mv", digits=2), "mV", "3 at tt, 12", whole)
    add("Average supply current from VDD, whole circuit",
        spread(ip, "whole", "iavg_ua", digits=2), "uA", "4.5 at tt", whole)
    add("Output step at a refresh, peak", spread(ip, "whole", "step_mv", digits=3), "mV", "2",
        whole)
    timer = f"whole_osc, {ip.netlists('whole_osc', 'tt')}"
    add("On the internal timer: output voltage error, START and one refresh",
        spread(ip, "whole_osc", "vout_error_mv", digits=2), "mV", "3 at tt, 12 (the project's own)",
        timer)
    add("On the internal timer: average supply current from VDD, oscillator included",
        spread(ip, "whole_osc", "iavg_ua", digits=2), "uA", "4.5 at tt (the project's own)", timer)
    add("On the internal timer: output step at a refresh, peak",
        spread(ip, "whole_osc", "step_mv", digits=3), "mV", "2 (the project's own)", timer)
    osc = f"osc, {ip.netlists('osc', 'tt')}"
    add("Internal timer frequency, untrimmed", spread(ip, "osc", "freq_khz", digits=3), "kHz",
        "0.75 to 1.25 (the project's own)", osc)
    values, count = sampled(ip, "osc", "freq_error_pct", "tt")
    add(f"Its error from 1 kHz, {count} mismatch samples at tt", values, "%",
        "25 (the project's own)", osc)
    add("Internal timer current from VDD, and from VDDL",
        pairs(ip, "osc", "current_na", "vddl_current_na"), "nA", "100 at tt (the project's own)",
        osc)
    add("Internal timer start from its enable to the first edge",
        spread(ip, "osc", "start_ms", digits=2), "ms", "1 (the project's own)", osc)
    add("Internal timer duty cycle, and its slower edge",
        pairs(ip, "osc", "duty_pct", "edge_ns", digits=2), "% and ns",
        "edge 2.5 (the project's own)", osc)
    tc = f"tc, {ip.netlists('tc', 'tt')}"
    add("Box TC over 0 to 70 C after one trim at 27 C", spread(ip, "tc", "tc_ppm"), "ppm/C",
        "100 (40 at tt, stretch)", tc)
    values, count = sampled(ip, "tc", "tc_ppm", "tt")
    add(f"The same, {count} mismatch samples at tt", values, "ppm/C", "100", tc)
    add("Droop of HOLD over a 32 ms hold with the pedestal, averaged over 1 us, 70 C",
        spread(hold, "droop", "droop_uv", "_temp_70"), "uV", "500 (150 stretch)", droop_source)
    values, count = sampled(ip, "droop", "droop_uv", "tt_temp_70")
    add(f"The same, {count} mismatch samples at tt", values, "uV", "500",
        f"droop, {ip.netlists('droop', 'tt_temp_70')}")
    long_source = f"droop_long, {ip.netlists('droop_long', 'tt_temp_70')}"
    add("Droop over a 264 ms hold (264 cycles on CLK), and over 352 ms (on the timer at "
        "0.75 kHz), 70 C", pairs(ip, "droop_long", "droop_uv", "droop_timer_uv", "_temp_70"),
        "uV", "500 (the project's own)", long_source)
    add("Pedestal, over the 2 ms after S2 opens, averaged over 1 us, 70 C",
        spread(hold, "droop", "pedestal_uv", "_temp_70"), "uV", "50 (the project's own)",
        droop_source)
    add("HOLD at the end of the hold against its level before S2 opens, 70 C",
        spread(hold, "droop", "held_end_uv", "_temp_70"), "uV", "", droop_source)
    add("Spike on HOLD while S2's two halves turn off, nanoseconds long, unfiltered",
        spread(hold, "droop", "spike_uv", "_temp_70"), "uV", "", droop_source)
    model = "model, extracted hold core"
    add("HOLD at the end of a 32 ms hold at 70 C, model and extracted",
        pairs(ip, "model", "model_held_end_uv", "extracted_held_end_uv"), "uV",
        "agreement within 30 % or 20 uV", model)
    add("The same over a 224 ms hold at 27 C, model and extracted",
        pairs(ip, "model", "model_held_end_long_uv", "extracted_held_end_long_uv"), "uV",
        "agreement within 30 % or 2 uV (the project's own)", model)
    add("The same over a 264 ms hold at 70 C, model and extracted",
        pairs(ip, "model", "model_held_end_264_uv", "extracted_held_end_264_uv"), "uV",
        "agreement within 30 % or 20 uV (the project's own)", model)
    add("Leakage into HOLD at 70 C, and at 27 C",
        pairs(ip, "model", "leakage_fa", "leakage_27c_fa", digits=2), "fA", "", model)
    supply = f"supply, {ip.netlists('supply', 'tt')}"
    add("HOLD shift for a 0.3 V step of VDD in 10 us during a hold, 200 pF on VOUT, from 1 ms "
        "after each edge",
        spread(ip, "supply", "hold_shift_uv"), "uV", "10 (the project's own)", supply)
    add("VOUT kick at the edges of a 0.3 V step of VDD in 10 us during a hold, 200 pF on VOUT",
        spread(ip, "supply", "vout_move_uv", digits=0),
        "uV", "", supply)
    add("Output noise, 0.1 to 10 Hz, estimate", spread(ip, "model", "noise_uvrms"), "uVrms",
        "40", "model, from .noise and kT/C with aliasing")
    add("The same at 264 cycles, and the droop's tone there with 100 fA of leakage",
        pairs(ip, "model", "noise_264_uvrms", "tone_allowance_264_uv"), "uVrms",
        "40 applies at 33 cycles", "model, estimate")
    add("Settling from EN to within 1 mV of the final value",
        spread(ip, "startup", "settle_ms", digits=2), "ms", "5",
        f"startup, {ip.netlists('startup', 'tt')}")
    add("Output buffer phase margin, 20 to 200 pF load (typical at the worst load)",
        over_loads(ip, "pm", "pm_deg", ["20p", "63p", "200p"]), "deg", "55",
        f"pm, {ip.netlists('pm', 'tt_cload_20p')}")
    add("Bandgap loop phase margin, with and without the ATEST load",
        pairs(ip, "bgloop", "pm_pad_deg", "pm_no_pad_deg"), "deg", "55",
        f"bgloop, {ip.netlists('bgloop', 'tt')}")
    add("Guard follower phase margin, heaviest load", spread(ip, "guardloop", "pm_deg"), "deg",
        "55", f"guardloop, {ip.netlists('guardloop', 'tt')}")
    add("Bandgap start from BG_EN to within 0.5 mV", spread(ip, "bgstart", "settle_ms", digits=3),
        "ms", "1", f"bgstart, {ip.netlists('bgstart', 'tt')}")
    add("Bias start from EN to within 2 %", spread(ip, "biasstart", "settle_ms", digits=4), "ms",
        "1", f"biasstart, {ip.netlists('biasstart', 'tt')}")
    add("Largest trim step at VOUT", spread(ip, "tc", "largest_step_mv", digits=2), "mV", "",
        tc)
    add("VOUT at trim codes 0 and 63", pairs(ip, "tc", "vout_code0_v", "vout_code63_v",
                                              digits=4), "V", "", tc)
    add("Buffer offset, and its drift over 0 to 70 C",
        pairs(ip, "model", "buffer_offset_mv", "buffer_drift_mv", digits=3), "mV", "", model)
    add("HOLD shift from a TM=10 entry", spread(ip, "tm10", "hold_shift_uv"), "uV",
        "100 (the project's own)", f"tm10, {ip.netlists('tm10', 'tt')}")
    add("Hold capacitance Ch", spread(ip, "model", "ch_pf"), "pF", "", model)
    add("Core TC on its own, extracted core, the bandgap's own sign-off",
        spread(core, "tc", "tc_ppm"), "ppm/C", "100", f"tc, {core.netlists('tc', 'tt')}")
    checks = ip.figure("logic", "tt", "checks")
    add("Sequencer: failed checks, and outputs unknown after reset",
        ["", f"{ip.figure('logic', 'tt', 'failures'):.0f} and "
             f"{ip.figure('logic', 'tt', 'reset_unknowns'):.0f}", ""], "", "0 and 0",
        f"logic, Icarus, {checks / 1e6:.1f} million checks")
    add("Sequencer: worst slack at slow and fast with a 5 % derate, and routing violations",
        ["", f"{ip.figure('flow', 'tt', 'worst_slack_ns'):.3f} ns and "
             f"{ip.figure('flow', 'tt', 'route_violations'):.0f}", ""], "", "at least 0, and 0",
        "flow, OpenROAD, routed")
    return table


def list_table(table):
    out = [".. list-table::", "   :header-rows: 1", "   :widths: 30 9 9 9 7 14 22", ""]
    header = ["Parameter", "Min", "Typ", "Max", "Unit", "Limit", "Run and netlists"]
    for row in [header, *table]:
        out.append(f"   * - {row[0]}")
        out += [f"     - {cell}" if cell else "     -" for cell in row[1:]]
    return out


def main(folder):
    ip, hold, core = (Runs(folder / name) for name in ("lithe", "lithe_hold", "lithe_bandgap"))
    text = HEADER + "\n" + "\n".join(list_table(rows(ip, hold, core))) + "\n"
    if len(sys.argv) > 2:
        Path(sys.argv[2]).write_text(text)
    else:
        DOC.write_text(text)
        print(f"wrote {DOC.relative_to(ROOT)}")


if __name__ == "__main__":
    try:
        main(Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/signoff"))
    except DocError as error:
        sys.exit(f"error: {error}")
