"""Droop of the held node over one hold, and its agreement with the extracted droop bench.

HOLD is a capacitor, so its deviation at any time is the charge that has reached it over Ch.
S2's edge delivers a charge that peaks while its nMOS and pMOS halves turn off at different
moments and settles to Q_S2, and the leakage I_leak then adds I_leak t. The droop is the
largest deviation over the hold:

    droop = max(|Q_peak|, |Q_S2|, |Q_S2 + I_leak T_hold|) / Ch
"""

HOLD_TIME = 32e-3


class DroopError(Exception):
    pass


def droop(charge, leakage, capacitance, hold_time=HOLD_TIME, peak=0.0):
    """Largest deviation of HOLD over one hold, in volts."""
    if not capacitance > 0 or not hold_time > 0:
        raise DroopError("the hold capacitance and the hold time must be positive")
    worst = max(abs(peak), abs(charge), abs(charge + leakage * hold_time))
    return worst / capacitance


def leakage_shift(leakage, capacitance, interval):
    """Size of HOLD's move between two readings interval apart, in volts, as the screen reads it."""
    if not capacitance > 0 or not interval > 0:
        raise DroopError("the hold capacitance and the interval must be positive")
    return abs(leakage * interval / capacitance)


def agreement(model, extracted, share=0.3, floor=20e-6):
    """|model - extracted| over the larger of share of the extracted droop and floor."""
    if model < 0 or extracted < 0:
        raise DroopError("a droop is a size and cannot be negative")
    return abs(model - extracted) / max(share * extracted, floor)
