"""Droop of the held node over one hold, and its agreement with the extracted droop bench."""

HOLD_TIME = 32e-3


class DroopError(Exception):
    pass


def _check(capacitance, hold_time):
    if not capacitance > 0 or not hold_time > 0:
        raise DroopError("the hold capacitance and the hold time must be positive")


def held_shift(charge, leakage, capacitance, hold_time=HOLD_TIME):
    """Signed move of HOLD at the end of a hold, in volts: the charge that S2's edge leaves
    behind, and the leakage over the hold."""
    _check(capacitance, hold_time)
    return (charge + leakage * hold_time) / capacitance


def droop(charge, leakage, capacitance, hold_time=HOLD_TIME):
    """Largest deviation of HOLD over one hold once S2's edge has passed, in volts. HOLD moves
    by the charge at once and by the leakage steadily, so the worst is at one end."""
    _check(capacitance, hold_time)
    return max(abs(charge), abs(charge + leakage * hold_time)) / capacitance


def spike(peak, capacitance):
    """Height of the nanosecond spike while S2's two halves turn off, in volts. No stage after
    HOLD passes it, so it is printed apart from the droop."""
    _check(capacitance, 1.0)
    return peak / capacitance


def leakage_shift(leakage, capacitance, interval):
    """Size of HOLD's move between two readings interval apart, in volts, as the screen reads it."""
    if not capacitance > 0 or not interval > 0:
        raise DroopError("the hold capacitance and the interval must be positive")
    return abs(leakage * interval / capacitance)


def agreement(model, extracted, share=0.3, floor=20e-6):
    """|model - extracted| over the larger of share of the extracted figure's size and floor.
    Both figures keep their sign, so a term of the wrong sign shows as twice its size."""
    if not floor > 0:
        raise DroopError("the agreement floor must be positive")
    return abs(model - extracted) / max(share * abs(extracted), floor)
