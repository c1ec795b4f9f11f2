"""Known-answer tests of the model bench's droop and noise terms."""
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

from model import noise  # noqa: E402

BOLTZMANN = 1.380649e-23
CH = 40e-12


def terms(charge=2e-15, peak=0.0, leakage=0.0, capacitance=CH):
    return {"charge_c": charge, "peak_c": peak, "leakage_a": leakage,
            "capacitance_f": capacitance}


def test_pedestal_over_ch():
    assert bench.predicted_end(terms(), 32e-3) == pytest.approx(50e-6)


def test_a_factor_of_two_in_ch_is_caught():
    assert bench.predicted_end(terms(capacitance=2 * CH), 32e-3) == pytest.approx(25e-6)


def test_the_peak_of_the_edge_does_not_count():
    assert bench.predicted_end(terms(charge=0.4e-15, peak=1e-15), 32e-3) == pytest.approx(10e-6)


def test_leakage_adds_with_its_sign():
    # 2 fC, then -100 fA: HOLD ends 30 uV down after 32 ms and 510 uV down after 224 ms
    assert bench.predicted_end(terms(leakage=-100e-15), 32e-3) == pytest.approx(-30e-6)
    assert bench.predicted_end(terms(leakage=-100e-15), 224e-3) == pytest.approx(-510e-6)


def white_spectra(resistance, kelvin):
    frequency = np.geomspace(0.01, 1e8, 400)
    resistor = np.full_like(frequency, 4 * BOLTZMANN * kelvin * resistance)
    buffer = (frequency, np.zeros_like(frequency))
    return (frequency, resistor.copy()), resistor, buffer


def test_noise_takes_the_corner_temperature_in_celsius():
    # Rs alone: 6 MOhm read back from its 4kTR floor, and kT/C of 40 pF at 343.15 K
    parts = bench.noise_parts(white_spectra(6e6, 343.15), CH, 70.0)
    assert parts["resistance"] == pytest.approx(6e6, rel=1e-6)
    share = noise.held_white_share(bench.PERIOD)
    expected = np.sqrt(BOLTZMANN * 343.15 / CH * share)
    assert parts["ktc"] == pytest.approx(expected, rel=1e-6)
    assert parts["ktc"] == pytest.approx(10.88e-6 * np.sqrt(share), rel=0.01)
    assert parts["core"] == pytest.approx(0.0, abs=1e-12)


def test_a_temperature_in_kelvin_would_be_caught():
    parts = bench.noise_parts(white_spectra(6e6, 343.15), CH, 343.15)
    assert parts["resistance"] != pytest.approx(6e6, rel=0.1)


def test_the_long_case_runs_the_droop_bench_with_its_hold_time():
    deck = bench.held.deck(224e-3, convergence=False)
    assert "let holdtime = 224m" in deck and "let holdtime = 32m" not in deck
    assert "half the step" not in deck and deck.rstrip().endswith(".endc")
    assert "$ROOT" not in deck


def test_the_long_hold_bench_keeps_its_convergence_runs():
    deck = bench.held.deck(352e-3)
    assert "let holdtime = 352m" in deck
    assert deck.count("\ntran ") == 3 and "method=trap" in deck


def test_check_lines_are_read_in_pairs():
    found = bench.figures("check charge_c 1e-15 peak_c 2e-15\nother 3\n", "check")
    assert found == {"charge_c": 1e-15, "peak_c": 2e-15}
