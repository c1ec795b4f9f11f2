"""Known-answer tests of the sampled-noise arithmetic."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import noise  # noqa: E402

PERIOD = 33e-3


def test_ktc_of_40_pf_at_300_k():
    assert noise.ktc_rms(40e-12, 300.0) == pytest.approx(10.2e-6, rel=0.005)


def test_ktc_catches_a_factor_of_two_in_ch():
    assert noise.ktc_rms(80e-12, 300.0) == pytest.approx(10.2e-6 / np.sqrt(2), rel=0.005)
    assert noise.ktc_rms(80e-12, 300.0) != pytest.approx(10.2e-6, rel=0.1)


def test_white_noise_follows_equation_2_14():
    bandwidth, density = 2000.0, 1e-12
    frequency = np.array([1e-3, bandwidth])
    spectrum = np.array([density, density])
    band = np.array([0.5, 2.0, 7.0, 10.0])
    aliases = int(np.ceil(bandwidth * PERIOD)) + 2
    held = noise.held_spectrum(frequency, spectrum, PERIOD, band, aliases)
    expected = 2 * bandwidth * PERIOD * density * noise.sinc_squared(band, PERIOD)
    assert held == pytest.approx(expected, rel=0.01)


def test_a_swapped_period_is_caught():
    frequency = np.array([1e-3, 2000.0])
    spectrum = np.array([1e-12, 1e-12])
    band = np.array([5.0])
    right = noise.held_spectrum(frequency, spectrum, PERIOD, band, 80)
    wrong = noise.held_spectrum(frequency, spectrum, 32e-3, band, 80)
    assert abs(wrong[0] / right[0] - 1) > 0.02


def test_contributions_add_as_powers_in_either_order():
    assert noise.total(3.0, 4.0) == pytest.approx(5.0)
    assert noise.total(4.0, 3.0) == pytest.approx(5.0)


def test_a_spectrum_short_of_the_corner_fails():
    frequency = np.geomspace(0.01, 1000.0, 50)
    with pytest.raises(noise.NoiseError):
        noise.sampled_rms(frequency, 1e-12 / frequency, PERIOD, corner=663.0)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(tmp_path / "absent.txt")


def test_a_garbled_file_fails(tmp_path):
    garbled = tmp_path / "noise.txt"
    garbled.write_text("1.0 2e-7\n10.0 nan\n")
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(garbled)
    garbled.write_text("frequency density\n1 2\n")
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(garbled)


def test_a_pure_flicker_spectrum_folds_by_the_claimed_factor():
    frequency = np.geomspace(1e-3, 1e5, 4000)
    spectrum = 1e-12 / frequency
    held = noise.sampled_rms(frequency, spectrum, PERIOD, corner=663.0)
    assert held / noise.in_band(frequency, spectrum) == pytest.approx(1.31, rel=0.02)


def test_held_white_noise_keeps_about_three_quarters_of_its_rms_in_band():
    assert np.sqrt(noise.held_white_share(PERIOD)) == pytest.approx(0.75, abs=0.02)


def test_the_estimate_splits_off_the_filter_resistor():
    kelvin, capacitance, resistance = 300.0, 40e-12, 6e6
    frequency = np.geomspace(1e-3, 1e8, 3000)
    corner = 1 / (2 * np.pi * resistance * capacitance)
    resistor = 4 * noise.BOLTZMANN * kelvin * resistance / (1 + (frequency / corner) ** 2)
    buffer = (frequency, np.full_like(frequency, 1e-14))
    parts = noise.output_estimate((frequency, resistor), resistor, buffer, capacitance, kelvin,
                                  PERIOD)
    assert parts["resistance"] == pytest.approx(resistance, rel=1e-6)
    assert parts["core"] == pytest.approx(0.0, abs=1e-9)
    assert parts["ktc"] == pytest.approx(10.2e-6 * 0.75, rel=0.03)
    assert parts["buffer"] == pytest.approx(np.sqrt(1e-14 * 9.9), rel=0.01)


def test_a_band_limited_white_core_folds_by_equation_2_14():
    kelvin, capacitance, resistance = 300.0, 40e-12, 6e6
    density = 1e-14
    # B Ts = 209.5 puts the band edge half-way between two images, so exactly 2 B Ts = 419
    # images land on every frequency of the band and equation 2.14 holds without rounding.
    # B also lies above half the fold reach of ten Rs Ch corners (6.63 kHz).
    bandwidth = 209.5 / PERIOD
    frequency = np.union1d(np.geomspace(1e-3, 1e5, 3000), [bandwidth, bandwidth * (1 + 1e-9)])
    corner = 1 / (2 * np.pi * resistance * capacitance)
    resistor = 4 * noise.BOLTZMANN * kelvin * resistance / (1 + (frequency / corner) ** 2)
    core = np.where(frequency <= bandwidth, density, 0.0)
    buffer = (frequency, np.full_like(frequency, 1e-16))
    parts = noise.output_estimate((frequency, resistor + core), resistor, buffer, capacitance,
                                  kelvin, PERIOD)

    # equation 2.14 over 0.1 to 10 Hz; np.sinc(x) is sin(pi x) / (pi x)
    grid = np.linspace(0.1, 10.0, 100001)
    shaping = np.trapezoid(np.sinc(grid * PERIOD) ** 2, grid)
    expected = np.sqrt(2 * bandwidth * PERIOD * density * shaping)
    assert expected == pytest.approx(6.07e-6, rel=0.002)
    assert parts["core"] == pytest.approx(expected, rel=0.001)


def test_the_filter_resistor_spectrum_is_white_below_its_corner_and_halves_at_it():
    kelvin, resistance, capacitance = 300.0, 6e6, 40e-12
    corner = 1 / (2 * np.pi * resistance * capacitance)
    spectrum = noise.resistor_spectrum([0.0, corner, 100 * corner], resistance, capacitance, kelvin)
    white = 4 * noise.BOLTZMANN * kelvin * resistance
    assert spectrum[0] == pytest.approx(white)
    assert spectrum[1] == pytest.approx(white / 2)
    assert spectrum[2] == pytest.approx(white / (1 + 100 ** 2))


def test_a_sawtooth_tone_counts_only_its_harmonics_in_band():
    step = 60e-6
    fundamental = step / (np.pi * np.sqrt(2))
    # 264 ms: 3.79 and 7.58 Hz fall in band, 11.4 Hz does not
    assert noise.sawtooth_tone(step, 0.264) == pytest.approx(fundamental * np.sqrt(1.25))
    # 132 ms: 7.58 Hz only
    assert noise.sawtooth_tone(step, 0.132) == pytest.approx(fundamental)
    # 33 ms: 30.3 Hz, out of band
    assert noise.sawtooth_tone(step, 0.033) == 0.0
    # the tone scales with the step, so a factor of 2 shows
    assert noise.sawtooth_tone(2 * step, 0.132) == pytest.approx(2 * fundamental)


def test_a_sawtooth_with_a_negative_step_or_no_period_fails():
    with pytest.raises(noise.NoiseError):
        noise.sawtooth_tone(-1e-6, 0.264)
    with pytest.raises(noise.NoiseError):
        noise.sawtooth_tone(1e-6, 0.0)
