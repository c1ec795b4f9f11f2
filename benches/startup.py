#!/usr/bin/env python3
"""startup: VOUT from EN at two phases of EN against CLK, judged after the first refresh."""
import sys
from concurrent.futures import ThreadPoolExecutor

from lithe import measure, sim, stimulus

# EN rises 0.3 ms after a CLK rising edge, or 20 us before one
PHASES = {"late": 1.8e-3, "early": 2.48e-3}
STOP = 45e-3
TOLERANCE = 1e-3
AFTER_REFRESH = 5e-3


def main():
    corner = sim.Corner()
    code = stimulus.trimmed(corner)

    # both phases at once, each on one thread
    def run(phase):
        return stimulus.simulate(corner, f"startup_{phase}", f"start-up, EN {phase}", code,
                                 PHASES[phase], STOP)

    with ThreadPoolExecutor(max_workers=len(PHASES)) as pool:
        waves = dict(zip(PHASES, pool.map(run, PHASES)))

    worst = 0.0
    for phase, enable in PHASES.items():
        wave = waves[phase]
        starts = measure.rising_edges(wave["time"], wave["bgen"], corner.vdd / 2)
        if len(starts) < 2:
            raise measure.MeasureError(f"EN {phase}: no refresh after START")
        refresh = starts[1]
        settle = measure.settle_time(wave["time"], wave["vout"], enable, refresh,
                                     refresh + AFTER_REFRESH, TOLERANCE)
        print(f"settle_{phase}_ms = {settle * 1e3:.4f}")
        worst = max(worst, settle)
    print(f"settle_ms = {worst * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"error: {error}")
