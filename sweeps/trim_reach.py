#!/usr/bin/env python3
"""Spread of VOUT at code 32 and the trim's reach in sigmas, from a 30-sample tc run
(make reach: signoff sim signoff/lithe.toml tc --samples 30 --out build/reach)."""
import math
import re
import sys
from pathlib import Path

CORNERS = ["tt", "slow_cold", "fast_hot"]
TARGET = 1.2
NAMES = ["vout_code0_v", "vout_code32_v", "vout_code63_v"]

# 2.5 % and 97.5 % points of chi-square with 29 degrees of freedom, for a 95 % interval of
# sigma from 30 samples
CHI2_LOW = {29: 16.047}
CHI2_HIGH = {29: 45.722}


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
        raise ReachError(f"{count} samples: the interval is tabled for 30 only")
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


if __name__ == "__main__":
    try:
        main(Path(sys.argv[1] if len(sys.argv) > 1 else "build/reach"))
    except ReachError as error:
        sys.exit(f"error: {error}")
