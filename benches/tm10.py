#!/usr/bin/env python3
"""tm10: HOLD across a TM=10 entry, with ATEST preset to 0 V through the pad and 10 pF."""
import sys
from concurrent.futures import ThreadPoolExecutor

from lithe import measure, sim, stimulus

ENABLE = 0.3e-3

# reference: TM=00 throughout, to 1 ms past the first normal refresh's S2 opening at 39.5 ms
REFERENCE = (((0.0, 0),), 40.5e-3)

# TM=10 taken mid-hold, from TM=01, and at cycles 0, 1 and 2 of a running refresh. The
# synchroniser takes a word at the fourth rising edge after it changes, START's S2 opens at
# 6.5 ms and the first refresh after START has its cycle 0 at 36.5 ms. Each run ends 5.5 ms
# after BG_EN last falls, so that the refresh's own transient on HOLD has died away before the
# end is judged. From TM=01 the change falls in cycle 1 of the refresh that TM=01 runs from
# reset, before S2 closes, so that case has no disturbed hold to judge.
CASES = {
    "hold": (((0.0, 0), (15.0e-3, 2)), 30e-3),
    "trim": (((0.0, 1), (10.0e-3, 2)), 28e-3),
    "cycle0": (((0.0, 0), (33.0e-3, 2)), 50e-3),
    "cycle1": (((0.0, 0), (34.0e-3, 2)), 50e-3),
    "cycle2": (((0.0, 0), (35.0e-3, 2)), 50e-3),
}
# runs at once, each on one thread
WORKERS = 3


def main():
    corner = sim.Corner()
    code = stimulus.trimmed(corner)

    runs = {"reference": REFERENCE, **CASES}

    def run(case):
        modes, stop = runs[case]
        title = "TM=00 reference" if case == "reference" else f"TM=10 entry, {case}"
        return stimulus.simulate(corner, f"tm10_{case}", title, code, ENABLE, stop, modes=modes,
                                 loads=stimulus.TESTER)

    # longest first
    order = sorted(runs, key=lambda case: -runs[case][1])
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        waves = dict(zip(order, pool.map(run, order)))

    wave = waves["reference"]
    half = corner.vdd / 2
    starts = measure.rising_edges(wave["time"], wave["bgen"], half)
    if len(starts) < 2:
        raise measure.MeasureError("the TM=00 reference run has no refresh after START")
    # Every refresh leaves its own pedestal and sampling error on HOLD, which the droop rows
    # judge. The shift judged here is what a TM=10 entry adds to that of the first normal
    # refresh, which begins at the second BG_EN rising edge, after START.
    baseline = measure.refresh_error(wave["time"], wave["hold"], wave["vbg"], wave["s2"], half,
                                     starts[1])
    print(f"normal_refresh_error_uv = {baseline * 1e6:.2f}")

    worst = 0.0
    for case, (modes, stop) in CASES.items():
        wave = waves[case]
        print(f"case {case}, TM=10 set at {modes[-1][0] * 1e3:.1f} ms")
        stimulus.print_events(wave, half, measure.rising_edges(wave["time"], wave["bgen"], half))
        parts = measure.shift_parts(wave["time"], wave["hold"], wave["vbg"], wave["s2"],
                                    wave["bgen"], half, modes[-1][0], baseline=baseline)
        for part, move, when in parts:
            print(f"  {part} at {when * 1e3:.3f} ms: {move * 1e6:.2f} uV")
        part, shift, when = max(parts, key=lambda item: item[1])
        print(f"  worst: {part} at {when * 1e3:.3f} ms")
        print(f"hold_shift_{case}_uv = {shift * 1e6:.2f}")
        worst = max(worst, shift)
    print(f"hold_shift_uv = {worst * 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"error: {error}")
