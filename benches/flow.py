#!/usr/bin/env python3
"""flow: the sequencer through the kit's OpenROAD flow, timed at slow and fast with the derate."""
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
DESIGN = Path("ihp-sg13g2", "lithe_seq", "base")


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: cannot read ({error})") from None


def read_slacks(text, name):
    """Worst setup and hold slack in ns from report_worst_slack -max and -min."""
    for line in text.splitlines():
        if line.startswith("Error") or "[ERROR" in line:
            raise ReportError(f"{name}: {line.strip()}")

    slacks = []
    for check in ("max", "min"):
        found = re.findall(rf"^worst slack {check} (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"{name}: {len(found)} lines of 'worst slack {check}'")
        try:
            value = float(found[0])
        except ValueError:
            raise ReportError(f"{name}: worst slack {check} reads '{found[0]}'") from None
        # INF means that no path was timed.
        if not math.isfinite(value):
            raise ReportError(f"{name}: worst slack {check} is {found[0]}")
        slacks.append(value)
    return tuple(slacks)


def read_metric(text, name, key):
    """A non-negative count from one of the flow's metrics files."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{name}: not JSON ({error})") from None
    value = metrics.get(key) if isinstance(metrics, dict) else None
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ReportError(f"{name}: no count under {key}")
    return value


def worst_slack(slacks):
    """Smallest of the setup and hold slacks of every corner."""
    values = [value for pair in slacks.values() for value in pair]
    if not values:
        raise ReportError("no corner was timed")
    return min(values)


def collect(work):
    """Figures of a finished run in work, in print order."""
    work = Path(work)
    figures = {}
    slacks = {}
    for corner in CORNERS:
        path = work / f"timing_{corner}.rpt"
        slacks[corner] = read_slacks(read(path), path.name)
        figures[f"{corner}_setup_slack_ns"], figures[f"{corner}_hold_slack_ns"] = slacks[corner]
    figures["worst_slack_ns"] = worst_slack(slacks)

    route = work / "logs" / DESIGN / "5_2_route.json"
    figures["route_violations"] = read_metric(read(route), route.name,
                                              "detailedroute__route__drc_errors")
    final = work / "logs" / DESIGN / "6_report.json"
    figures["cells"] = read_metric(read(final), final.name,
                                   "finish__design__instance__count__stdcell")
    return figures


def main():
    if "SIGNOFF_DIR" in os.environ:
        work = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        work = ROOT / "build" / "flow"
    run = subprocess.run(["sh", str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT)
    if run.returncode:
        raise ReportError(f"flow/run.sh stopped with status {run.returncode}")

    for name, value in collect(work).items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except ReportError as error:
        sys.exit(f"error: {error}")
