"""Known-answer tests of the droop model."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import droop  # noqa: E402

CH = 40e-12


def test_pedestal_alone():
    assert droop.droop(2e-15, 0.0, CH) == pytest.approx(50e-6)
    assert droop.held_shift(2e-15, 0.0, CH) == pytest.approx(50e-6)


def test_leakage_alone_over_32_ms():
    assert droop.droop(0.0, -100e-15, CH) == pytest.approx(80e-6)
    assert droop.held_shift(0.0, -100e-15, CH) == pytest.approx(-80e-6)


def test_a_leakage_of_the_other_sign_cannot_cancel_the_pedestal():
    # HOLD is 50 uV up after the edge and 30 uV down at the end: the worst is 50 uV
    assert droop.droop(2e-15, -100e-15, CH) == pytest.approx(50e-6)
    assert droop.held_shift(2e-15, -100e-15, CH) == pytest.approx(-30e-6)
    assert droop.droop(-2e-15, -100e-15, CH) == pytest.approx(130e-6)


def test_the_spike_is_apart_from_the_droop():
    assert droop.droop(1e-15, 0.0, CH) == pytest.approx(25e-6)
    assert droop.spike(-3e-15, CH) == pytest.approx(-75e-6)


def test_the_screen_reads_the_leakage_alone():
    assert droop.leakage_shift(-100e-15, CH, 224e-3) == pytest.approx(560e-6)
    assert droop.leakage_shift(-100e-15, 2 * CH, 224e-3) == pytest.approx(280e-6)


def test_a_factor_of_two_in_ch_is_caught():
    assert droop.droop(2e-15, 0.0, 2 * CH) == pytest.approx(25e-6)


def test_a_swapped_hold_time_and_period_is_caught():
    assert droop.droop(0.0, 100e-15, CH, hold_time=33e-3) != pytest.approx(80e-6, rel=0.01)


def test_agreement_uses_the_larger_allowance():
    assert droop.agreement(110e-6, 100e-6) == pytest.approx(10 / 30)
    assert droop.agreement(15e-6, 5e-6) == pytest.approx(0.5)
    assert droop.agreement(-110e-6, -100e-6) == pytest.approx(10 / 30)


def test_agreement_is_symmetric_in_the_error():
    assert droop.agreement(70e-6, 100e-6) == pytest.approx(droop.agreement(130e-6, 100e-6))


@pytest.mark.parametrize("charge, leakage, hold_time, floor", [
    # the long row: 224 ms at 27 C, S2 leaves -0.3 fC and the leakage is a few aA
    (-0.3e-15, -2e-18, 224e-3, 2e-6),
    # the 32 ms row with a lasting shift large enough to clear the 20 uV floor
    (-1.2e-15, -10e-15, 32e-3, 20e-6),
])
def test_a_lasting_term_of_the_wrong_sign_fails_the_row(charge, leakage, hold_time, floor):
    bench = (charge + leakage * hold_time) / CH
    right = droop.held_shift(charge, leakage, CH, hold_time)
    wrong = droop.held_shift(-charge, -leakage, CH, hold_time)
    assert droop.agreement(right, bench, floor=floor) < 1
    assert droop.agreement(wrong, bench, floor=floor) > 1


def test_nonsense_inputs_fail():
    with pytest.raises(droop.DroopError):
        droop.droop(1e-15, 0.0, 0.0)
    with pytest.raises(droop.DroopError):
        droop.held_shift(1e-15, 0.0, CH, hold_time=0.0)
    with pytest.raises(droop.DroopError):
        droop.agreement(1e-6, 5e-6, floor=0.0)
