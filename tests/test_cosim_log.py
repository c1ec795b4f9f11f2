"""The cosim time-reversal rule of the command benches."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from lithe import sim  # noqa: E402
from lithe.measure import MeasureError  # noqa: E402

SMALL = "Error: time reversal (0.00030007458->0.0003000737342) in Icarus Shim VPI!\n"
LARGE = "Error: time reversal (0.00030007458->0.00030002) in Icarus Shim VPI!\n"


def test_a_small_reversal_is_a_note(capsys):
    log = "before\n" + SMALL + "after\n"
    assert sim.cosim_reversals(log, "run") == "before\nafter\n"
    assert "1 cosim time reversals" in capsys.readouterr().out


def test_a_large_reversal_fails():
    with pytest.raises(MeasureError):
        sim.cosim_reversals(SMALL + LARGE, "run")


def test_other_errors_stay_in_the_log():
    log = SMALL + "Error: no such vector v(out)\n"
    assert "no such vector" in sim.cosim_reversals(log, "run")
