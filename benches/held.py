#!/usr/bin/env python3
"""held: droop, pedestal and spike of the droop bench, from the waveforms it wrote."""
import os
import re
import sys
from pathlib import Path

from lithe import measure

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


def held_figures(path, opens, hold_time):
    """Signed droop, pedestal, end level and spike of one run's HOLD against its level
    before S2 opens."""
    wave = measure.read_wrdata(path, ["hold"])
    time, hold = wave["time"], wave["hold"]
    level = measure.value_at(time, hold, opens - LEAD)
    finish = opens + hold_time
    return {
        "droop": measure.held_deviation(time, hold, level, opens, finish, WINDOW),
        "pedestal": measure.held_deviation(time, hold, level, opens, opens + PEDESTAL, WINDOW),
        "end": measure.held_level(time, hold, level, finish, WINDOW),
        "spike": measure.spike(time, hold, level, opens, finish),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    opens, hold_time = hold_window((folder / "run.log").read_text(errors="replace"))
    runs = {name: held_figures(folder / file, opens, hold_time) for name, file in RUNS.items()}
    figure = runs["gear"]
    print(f"droop_uv = {abs(figure['droop']) * 1e6:.4f}")
    print(f"pedestal_uv = {abs(figure['pedestal']) * 1e6:.4f}")
    print(f"held_end_uv = {figure['end'] * 1e6:.4f}")
    print(f"spike_uv = {figure['spike'] * 1e6:.4f}")
    for name in ("half_step", "trap"):
        shift = abs(runs[name]["droop"] - figure["droop"])
        print(f"droop_{name}_shift_uv = {shift * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, measure.MeasureError) as error:
        sys.exit(f"error: {error}")
