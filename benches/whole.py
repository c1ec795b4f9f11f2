#!/usr/bin/env python3
"""whole: trim at 27 C in the TM=01 state, then the whole circuit from EN through START and two
refreshes (or --refreshes 1), on CLK or (--timer) on the internal timer, at an interval of 33
cycles or (--interval) 66, 132 or 264."""
import argparse
import sys

from lithe import measure, sim, stimulus

TARGET = 1.2
ENABLE = 0.3e-3
CLK_PERIOD = 1e-3
INTERVALS = {33: 0, 66: 1, 132: 2, 264: 3}
# START ends with S2 opening about 6.5 cycles after EN, and its hold lasts to cycle 32 whatever
# RI says, since RI is taken at each refresh's cycle 0. The first refresh therefore comes
# about 36.5 cycles after EN, the second one interval later, and the run ends 5 cycles after
# the last, 77 ms for two at 33 cycles of CLK. A refresh is judged over 5 cycles from its cycle
# 0, and VOUT is read again 4 cycles after cycle 0, where S2 has opened and BG_EN has fallen.
FIRST_REFRESH_CYCLES = 33
EXTRA_CYCLES = 11
REFRESH_CYCLES = 5
HELD_CYCLES = 4


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("--timer", action="store_true")
    parser.add_argument("--interval", type=int, choices=sorted(INTERVALS), default=33)
    parser.add_argument("--refreshes", type=int, choices=(1, 2), default=2)
    options = parser.parse_args(arguments)
    if options.refreshes == 1 and options.interval != 33:
        parser.error("one refresh covers only the 33-cycle hold that follows START")

    corner = sim.Corner()
    code = stimulus.trimmed(corner)
    cycle = stimulus.timer_period(corner, code) if options.timer else CLK_PERIOD
    stop = (FIRST_REFRESH_CYCLES + (options.refreshes - 1) * options.interval
            + EXTRA_CYCLES) * cycle
    name = "whole_timer" if options.timer else "whole"
    source = "the internal timer" if options.timer else "CLK"
    wave = stimulus.simulate(corner, name, f"whole circuit from EN on {source}, "
                             f"{options.interval} cycles", code, ENABLE, stop,
                             timer=options.timer, interval=INTERVALS[options.interval])

    time = wave["time"]
    half = corner.vdd / 2
    starts = measure.rising_edges(time, wave["bgen"], half)
    stimulus.print_events(wave, half, starts)
    if len(starts) < options.refreshes + 1:
        raise measure.MeasureError(f"expected START and {options.refreshes} refreshes, saw "
                                   f"{len(starts)} BG_EN pulses")
    refreshes = starts[1:options.refreshes + 1]
    # The current is the mean over one whole period: from cycle 0 to cycle 0 with two
    # refreshes, and with one from START's cycle 4, where BG_EN falls, to the refresh's.
    if options.refreshes == 2:
        first, second = refreshes
    else:
        first, second = measure.falling_edges(time, wave["bgen"], half)[:2]
    period = second - first
    if abs(period / (options.interval * cycle) - 1) > 0.02:
        raise measure.MeasureError(f"the refresh period is {period * 1e3:.3f} ms, not "
                                   f"{options.interval} cycles of {cycle * 1e3:.4f} ms")
    window = REFRESH_CYCLES * cycle
    start_end = measure.falling_edges(time, wave["s2"], half)[0]
    for number, start in enumerate(refreshes, 1):
        before = measure.value_at(time, wave["vout"], start)
        after = measure.value_at(time, wave["vout"], start + HELD_CYCLES * cycle)
        step = measure.refresh_step(time, wave["vout"], [start], window)
        print(f"refresh {number}: VOUT {before:.6f} V at cycle 0, {after:.6f} V at cycle 4 "
              f"(held again, {(after - before) * 1e6:+.1f} uV), step {step * 1e3:.4f} mV")

    current = measure.mean_between(time, -wave["ivdd"], first, second)
    print(f"window_start_ms = {first * 1e3:.4f}")
    print(f"cycle0_first_refresh_ms = {refreshes[0] * 1e3:.4f}")
    print(f"window_stop_ms = {second * 1e3:.4f}")
    print(f"refresh_period_ms = {period * 1e3:.4f}")
    print(f"iavg_ua = {current * 1e6:.4f}")
    print(f"step_mv = {measure.refresh_step(time, wave['vout'], refreshes, window) * 1e3:.4f}")
    print(f"vout_error_mv = {measure.output_error(time, wave['vout'], start_end, TARGET) * 1e3:.4f}")
    print(f"vout_end_v = {wave['vout'][-1]:.6f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except measure.MeasureError as error:
        sys.exit(f"error: {error}")
