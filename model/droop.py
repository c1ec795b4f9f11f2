"""Droop of the held node over one hold, and its agreement with the extracted droop bench.

    droop = (Q_S2 + I_leak T_hold) / Ch

Q_S2 is the charge that S2 leaves on HOLD when it opens, I_leak the current that the devices
push into HOLD during the hold, both signed, and the droop is the size of the move.
"""

HOLD_TIME = 32e-3


class DroopError(Exception):
    pass


def droop(charge, leakage, capacitance, hold_time=HOLD_TIME):
    """Size of HOLD's move over one hold, in volts."""
    if not capacitance > 0 or not hold_time > 0:
        raise DroopError("the hold capacitance and the hold time must be positive")
    return abs((charge + leakage * hold_time) / capacitance)


def agreement(model, extracted, share=0.3, floor=20e-6):
    """|model - extracted| over the larger of share of the extracted droop and floor."""
    if model < 0 or extracted < 0:
        raise DroopError("a droop is a size and cannot be negative")
    return abs(model - extracted) / max(share * extracted, floor)
