"""The screen's rule: two ATEST readings inside one TM=10 hold, scaled to a hold (32 ms unless
given) at 70 C."""
import csv
import math
from dataclasses import dataclass
from pathlib import Path

HOLD_MS = 32.0
FIRST_MS = 8.0
GAP_MS = 224.0
INHIBIT_MS = 256.0
TIME_TOLERANCE_MS = 1.0
HOT_C = 70.0
COLD_C = 27.0
TEMPERATURE_TOLERANCE_C = 3.0
# junction leakage doubling every 10 C from 27 to 70 C
COLD_FACTOR = 19.7
PEDESTAL_UV = 50.0
LIMIT_UV = 500.0
# plausible ATEST readings
ATEST_LOW_V = 0.6
ATEST_HIGH_V = 1.8
COLUMNS = ["part", "temperature_c", "time_ms", "atest_v"]


class ScreenError(Exception):
    pass


@dataclass(frozen=True)
class Reading:
    part: str
    temperature: float
    time: float
    voltage: float


@dataclass(frozen=True)
class Verdict:
    part: str
    droop_uv: float
    hold_ms: float = HOLD_MS

    @property
    def passed(self):
        return self.droop_uv <= LIMIT_UV


def read(path):
    """The readings of one tester file, by part."""
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise ScreenError(f"cannot read {path}: {error.strerror}") from error
    if not rows or [cell.strip() for cell in rows[0]] != COLUMNS:
        raise ScreenError(f"{path}: the first line must be {','.join(COLUMNS)}")
    readings = {}
    for number, row in enumerate(rows[1:], 2):
        if not row:
            continue
        if len(row) != len(COLUMNS):
            raise ScreenError(f"{path}, line {number}: expected {len(COLUMNS)} fields")
        part = row[0].strip()
        try:
            values = [float(cell) for cell in row[1:]]
        except ValueError as error:
            raise ScreenError(f"{path}, line {number}: {error}") from error
        for column, value in zip(COLUMNS[1:], values):
            if not math.isfinite(value):
                raise ScreenError(f"{path}, line {number}: {column} is {value}, not a finite "
                                  f"number")
        if not ATEST_LOW_V <= values[-1] <= ATEST_HIGH_V:
            raise ScreenError(f"{path}, line {number}: atest_v is {values[-1]}, not a reading "
                              f"in V from {ATEST_LOW_V:g} to {ATEST_HIGH_V:g} V")
        if not part or part in readings:
            raise ScreenError(f"{path}, line {number}: a part name is empty or repeated")
        readings[part] = Reading(part, *values)
    if not readings:
        raise ScreenError(f"{path}: no readings")
    return readings


def temperature_factor(temperature):
    if abs(temperature - HOT_C) <= TEMPERATURE_TOLERANCE_C:
        return 1.0
    if abs(temperature - COLD_C) <= TEMPERATURE_TOLERANCE_C:
        return COLD_FACTOR
    raise ScreenError(f"a reading at {temperature} C is neither at {HOT_C:g} C nor at {COLD_C:g} C")


def judge(first, second, hold_ms=HOLD_MS):
    """The droop of one part over a hold of hold_ms at 70 C, with the pedestal allowance."""
    if not 0 < hold_ms < math.inf:
        raise ScreenError(f"a hold of {hold_ms} ms cannot be judged")
    if first.part != second.part:
        raise ScreenError(f"readings of {first.part} and {second.part} cannot be paired")
    if first.temperature != second.temperature:
        raise ScreenError(f"{first.part}: the readings were taken at different temperatures")
    # The time checks are written as "not within" so that a nan fails them.
    if not abs(first.time - FIRST_MS) <= TIME_TOLERANCE_MS:
        raise ScreenError(f"{first.part}: the first reading is at {first.time} ms after S2 "
                          f"opens, not {FIRST_MS:g} ms; are the files swapped?")
    gap = second.time - first.time
    if not (abs(gap - GAP_MS) <= TIME_TOLERANCE_MS and second.time < INHIBIT_MS):
        raise ScreenError(f"{first.part}: the second reading comes {gap} ms after the first, "
                          f"not {GAP_MS:g} ms inside the same hold")
    leakage = abs(second.voltage - first.voltage) * 1e6 * hold_ms / gap
    return Verdict(first.part, leakage * temperature_factor(first.temperature) + PEDESTAL_UV,
                   hold_ms)


def screen(start, end, hold_ms=HOLD_MS):
    """Verdicts of every part, in the order of the first file."""
    first, second = read(start), read(end)
    if set(first) != set(second):
        missing = sorted(set(first) ^ set(second))
        raise ScreenError(f"parts in one file only: {', '.join(missing)}")
    return [judge(first[part], second[part], hold_ms) for part in first]
