#!/usr/bin/env python3
"""Spread of VOUT at code 32 and the trim's reach in sigmas (make reach), and the spread of two
netlists of the core compared (make spread)."""
import math
import re
import sys
from pathlib import Path

CORNERS = ["tt", "slow_cold", "fast_hot"]
TARGET = 1.2
NAMES = ["vout_code0_v", "vout_code32_v", "vout_code63_v"]

# 2.5 % and 97.5 % points of chi-square, for a 95 % interval of sigma from 30 and 100 samples,
# and of F with 99 and 99 degrees of freedom, for two sigmas from 100 samples each
CHI2_LOW = {29: 16.047, 99: 73.361}
CHI2_HIGH = {29: 45.722, 99: 128.422}
F_LOW = {(99, 99): 0.6728}
F_HIGH = {(99, 99): 1.4862}


class ReachError(Exception):
    pass


def read_samples(folder, corner):
    """VOUT at codes 0, 32 and 63 of every mismatch sample of one corner, in sample order."""
    runs = sorted((folder / "spec" / "tc").glob(f"{corner}_sample_*"),
                  key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not runs:
        raise ReachError(f"no mismatch samples of {corner} under {folder}")
    samples = []
    for run in runs:
        log = run / "run.log"
        if not log.is_file():
            raise ReachError(f"{log} is missing")
        text = log.read_text(errors="replace")
        values = []
        for name in NAMES:
            found = re.findall(rf"(?m)^{name} = (\S+)$", text)
            if len(found) != 1:
                raise ReachError(f"{log} prints {name} {len(found)} times")
            values.append(float(found[0]))
        samples.append(values)
    return samples


def sigma_interval(values):
    """Sample sigma of values and its 95 % interval."""
    count = len(values)
    if count - 1 not in CHI2_LOW:
        raise ReachError(f"{count} samples: the interval is tabled for 30 and 100 only")
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    scale = count - 1
    return mean, sigma, (sigma * math.sqrt(scale / CHI2_HIGH[scale]),
                         sigma * math.sqrt(scale / CHI2_LOW[scale]))


def reach(samples):
    """Mean and sigma of VOUT at code 32, and the trim's reach in sigmas: how far the mean of
    VOUT at code 63 lies above 1.200 V in sigmas of VOUT at code 63, and the mean at code 0
    below it in sigmas at code 0. A part far from the middle also has a smaller LSB, so the
    spread at the end codes is the one that counts."""
    mean, sigma, interval = sigma_interval([sample[1] for sample in samples])
    top, top_sigma, top_interval = sigma_interval([sample[2] for sample in samples])
    bottom, bottom_sigma, bottom_interval = sigma_interval([sample[0] for sample in samples])
    up, down = top - TARGET, TARGET - bottom
    return {"mean": mean, "sigma": sigma, "interval": interval,
            "up": up / top_sigma, "down": down / bottom_sigma,
            "up_range": (up / top_interval[1], up / top_interval[0]),
            "down_range": (down / bottom_interval[1], down / bottom_interval[0])}


def main(folder):
    print("========== ========= =================== ================== ==================")
    print("Corner     VOUT at   sigma at code 32    reach up           reach down")
    print("           code 32   (95 % interval)     (sigmas)           (sigmas)")
    print("========== ========= =================== ================== ==================")
    for corner in CORNERS:
        found = reach(read_samples(folder, corner))
        low, high = found["interval"]
        print(f"{corner:10} {found['mean']:.4f} V "
              f"{found['sigma'] * 1e3:4.1f} ({low * 1e3:4.1f} to {high * 1e3:4.1f}) mV "
              f"{found['up']:3.1f} ({found['up_range'][0]:3.1f} to {found['up_range'][1]:3.1f})  "
              f"{found['down']:3.1f} ({found['down_range'][0]:3.1f} to "
              f"{found['down_range'][1]:3.1f})")
    print("========== ========= =================== ================== ==================")


def spread(first, second, corner="tt"):
    """Sigma of VOUT at code 32 in two runs of the same samples, and whether their ratio of
    variances lies outside the 95 % band that two equal spreads would give."""
    found = []
    for folder in (first, second):
        values = [sample[1] for sample in read_samples(folder, corner)]
        found.append((len(values), *sigma_interval(values)))
    key = (found[0][0] - 1, found[1][0] - 1)
    if key not in F_LOW:
        raise ReachError(f"{found[0][0]} and {found[1][0]} samples: the F band is tabled for "
                         "100 and 100 only")
    ratio = (found[0][2] / found[1][2]) ** 2
    return found, ratio, (F_LOW[key], F_HIGH[key])


def main_spread(first, second):
    found, ratio, (low, high) = spread(first, second)
    for folder, (count, mean, sigma, (sigma_low, sigma_high)) in zip((first, second), found):
        print(f"{folder}: {count} samples at tt, VOUT at code 32 {mean:.4f} V, sigma "
              f"{sigma * 1e3:.1f} mV ({sigma_low * 1e3:.1f} to {sigma_high * 1e3:.1f})")
    differ = "differ" if not low <= ratio <= high else "do not differ"
    print(f"variance ratio {ratio:.3f}, 95 % band for equal spreads {low:.3f} to {high:.3f}: "
          f"the spreads {differ}")


if __name__ == "__main__":
    try:
        if len(sys.argv) == 4 and sys.argv[1] == "--spread":
            main_spread(Path(sys.argv[2]), Path(sys.argv[3]))
        else:
            main(Path(sys.argv[1] if len(sys.argv) > 1 else "build/reach"))
    except ReachError as error:
        sys.exit(f"error: {error}")
