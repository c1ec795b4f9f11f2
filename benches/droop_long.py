#!/usr/bin/env python3
"""droop_long: the droop bench over the long-hold mode's holds, on the extracted hold core."""
import sys

import held
from lithe import measure, sim

# 263 cycles of S2 open at the 1 kHz CLK, rounded up, and at the oscillator's floor of 0.75 kHz
LONG_HOLD = 264e-3
TIMER_HOLD = 352e-3


def main():
    corner = sim.Corner()
    title = f"droop bench, {TIMER_HOLD * 1e3:g} ms hold"
    log = corner.run("droop_long", corner.deck(title, held.deck(TIMER_HOLD)))
    opens, hold_time = held.hold_window(log)
    if abs(hold_time - TIMER_HOLD) > 1e-9:
        raise measure.MeasureError(f"the deck held for {hold_time} s, not {TIMER_HOLD} s")
    held.report(corner.folder, opens, [("", LONG_HOLD), ("_timer", TIMER_HOLD)])


if __name__ == "__main__":
    try:
        main()
    except (OSError, measure.MeasureError) as error:
        sys.exit(f"error: {error}")
