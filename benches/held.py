#!/usr/bin/env python3
"""held: droop, pedestal and spike of the droop bench, from the waveforms it wrote."""
import os
import re
import sys
from pathlib import Path

from lithe import measure

ROOT = Path(__file__).resolve().parent.parent

# HOLD reaches the ADC through the output buffer, which passes nothing as short as the few
# nanoseconds between the turn-off of S2's two halves, so held figures average over 1 us.
WINDOW = 1e-6
LEAD = 1e-6
PEDESTAL = 2e-3
RUNS = {"gear": "hold_gear.txt", "half_step": "hold_half_step.txt", "trap": "hold_trap.txt"}


def hold_window(log):
    """S2's opening and the hold time, as the deck printed them."""
    found = {}
    for name in ("hold_opens_s", "hold_time_s"):
        values = re.findall(rf"(?m)^{name} = (\S+)$", log)
        if len(values) != 1:
            raise measure.MeasureError(f"the droop deck printed no single {name}")
        found[name] = float(values[0])
    return found["hold_opens_s"], found["hold_time_s"]


def held_figures(time, hold, opens, hold_time):
    """Signed droop, pedestal, end level and spike of one run's HOLD against its level
    before S2 opens, over a hold of hold_time."""
    level = measure.value_at(time, hold, opens - LEAD)
    finish = opens + hold_time
    if finish > time[-1]:
        raise measure.MeasureError(f"the run ends at {time[-1]:.4g} s, before the hold's end "
                                   f"at {finish:.4g} s")
    return {
        "droop": measure.held_deviation(time, hold, level, opens, finish, WINDOW),
        "pedestal": measure.held_deviation(time, hold, level, opens, opens + PEDESTAL, WINDOW),
        "end": measure.held_level(time, hold, level, finish, WINDOW),
        "spike": measure.spike(time, hold, level, opens, finish),
    }


def deck(hold_time, convergence=True):
    """benches/droop.sp with its hold set to hold_time and its title line dropped, with or
    without the half-step and trap runs."""
    text = (ROOT / "benches/droop.sp").read_text().replace("$ROOT", str(ROOT))
    body, found = re.subn(r"(?m)^let holdtime = 32m$", f"let holdtime = {hold_time * 1e3:g}m",
                          text.split("\n", 1)[1])
    if found != 1:
        raise measure.MeasureError("benches/droop.sp sets no single 32 ms hold time")
    if convergence:
        return body
    return body.split("* the same hold at half the step")[0] + ".endc\n"


def report(folder, opens, holds):
    """Print the figures of the three runs in folder for each (suffix, hold time) of holds.
    The first hold also gives the pedestal and the spike."""
    waves = {}
    for name, file in RUNS.items():
        wave = measure.read_wrdata(folder / file, ["hold"])
        waves[name] = (wave["time"], wave["hold"])
    for number, (suffix, hold_time) in enumerate(holds):
        runs = {name: held_figures(*wave, opens, hold_time) for name, wave in waves.items()}
        figure = runs["gear"]
        print(f"droop{suffix}_uv = {abs(figure['droop']) * 1e6:.4f}")
        if number == 0:
            print(f"pedestal_uv = {abs(figure['pedestal']) * 1e6:.4f}")
        print(f"held_end{suffix}_uv = {figure['end'] * 1e6:.4f}")
        if number == 0:
            print(f"spike_uv = {figure['spike'] * 1e6:.4f}")
        for name in ("half_step", "trap"):
            shift = abs(runs[name]["droop"] - figure["droop"])
            print(f"droop{suffix}_{name}_shift_uv = {shift * 1e6:.4f}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    opens, hold_time = hold_window((folder / "run.log").read_text(errors="replace"))
    report(folder, opens, [("", hold_time)])


if __name__ == "__main__":
    try:
        main()
    except (OSError, measure.MeasureError) as error:
        sys.exit(f"error: {error}")
