#!/usr/bin/env python3
"""whole: trim at 27 C in the TM=01 state, then 75 ms of the whole circuit from EN."""
import sys

from lithe import measure, sim, stimulus

TARGET = 1.2
REFRESH_WINDOW = 5e-3
STOP = 75e-3
ENABLE = 0.3e-3
# S2 opens at cycle 3 and BG_EN falls at cycle 4: VOUT is read again 4 ms after cycle 0
HELD_AFTER = 4e-3


def main():
    corner = sim.Corner()
    code = stimulus.trimmed(corner)
    wave = stimulus.simulate(corner, "whole", "whole circuit from EN", code, ENABLE, STOP)

    time = wave["time"]
    half = corner.vdd / 2
    starts = measure.rising_edges(time, wave["bgen"], half)
    stimulus.print_events(wave, half, starts)
    if len(starts) < 3:
        raise measure.MeasureError(f"expected START and two refreshes, saw {len(starts)} BG_EN pulses")
    first, second = starts[1], starts[2]
    start_end = measure.falling_edges(time, wave["s2"], half)[0]
    for number, start in enumerate((first, second), 1):
        before = measure.value_at(time, wave["vout"], start)
        after = measure.value_at(time, wave["vout"], start + HELD_AFTER)
        step = measure.refresh_step(time, wave["vout"], [start], REFRESH_WINDOW)
        print(f"refresh {number}: VOUT {before:.6f} V at cycle 0, {after:.6f} V at cycle 4 "
              f"(held again, {(after - before) * 1e6:+.1f} uV), step {step * 1e3:.4f} mV")

    current = measure.mean_between(time, -wave["ivdd"], first, second)
    print(f"window_start_ms = {first * 1e3:.4f}")
    print(f"cycle0_first_refresh_ms = {first * 1e3:.4f}")
    print(f"window_stop_ms = {second * 1e3:.4f}")
    print(f"iavg_ua = {current * 1e6:.4f}")
    print(f"step_mv = {measure.refresh_step(time, wave['vout'], [first, second], REFRESH_WINDOW) * 1e3:.4f}")
    print(f"vout_error_mv = {measure.output_error(time, wave['vout'], start_end, TARGET) * 1e3:.4f}")
    print(f"vout_end_v = {wave['vout'][-1]:.6f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"error: {error}")
