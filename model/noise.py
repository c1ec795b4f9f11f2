"""Output noise of the sampled reference from .noise spectra.

A Sampled Voltage Reference, section 2.5.1: an ideal sampler with a zero-order hold turns the
input spectrum S_in into

    S_h(f) = sinc^2(pi f Ts) * sum_n S_in(f - n / Ts)            (equation 2.13)

with sinc(x) = sin(x) / x. Spectra here are one-sided, in V^2/Hz, so the sum runs over
|f - n / Ts| for n from -N to N.
"""
import numpy as np

BOLTZMANN = 1.380649e-23


class NoiseError(Exception):
    pass


def sinc_squared(frequency, period):
    x = np.pi * np.asarray(frequency, dtype=float) * period
    return np.sinc(x / np.pi) ** 2


def spectrum_at(frequency, spectrum, at):
    """One-sided density at the frequencies at, interpolated in log-log between the points of
    the .noise run. Outside the run it is zero above and held flat below."""
    at = np.asarray(at, dtype=float)
    inside = np.interp(np.log(np.maximum(at, frequency[0])), np.log(frequency), np.log(spectrum))
    return np.where(at > frequency[-1], 0.0, np.exp(inside))


def held_spectrum(frequency, spectrum, period, band, aliases):
    """S_h at the frequencies band (equation 2.13), folding aliases images each side."""
    band = np.asarray(band, dtype=float)
    folded = np.zeros_like(band)
    for n in range(-aliases, aliases + 1):
        folded += spectrum_at(frequency, spectrum, np.abs(band - n / period))
    return sinc_squared(band, period) * folded


def band_rms(frequency, density, low, high):
    """rms of a one-sided density from low to high, trapezoids on a fine log grid."""
    if not 0 < low < high:
        raise NoiseError("the band is empty")
    grid = np.geomspace(low, high, 2000)
    return float(np.sqrt(np.trapezoid(np.interp(grid, frequency, density), grid)))


def sampled_rms(frequency, spectrum, period, corner, low=0.1, high=10.0, reach=10.0):
    """In-band rms of the held output, folding the input spectrum out to reach times the
    filter corner (R5)."""
    check_spectrum(frequency, spectrum)
    if frequency[-1] < reach * corner:
        raise NoiseError(f"the spectrum stops at {frequency[-1]:.4g} Hz, below {reach} times "
                         f"the {corner:.4g} Hz corner")
    aliases = int(np.ceil(reach * corner * period))
    band = np.geomspace(low, high, 400)
    return band_rms(band, held_spectrum(frequency, spectrum, period, band, aliases), low, high)


def ktc_rms(capacitance, kelvin):
    return float(np.sqrt(BOLTZMANN * kelvin / capacitance))


def in_band(frequency, spectrum, low=0.1, high=10.0):
    """rms of a continuous (not sampled) spectrum from low to high."""
    check_spectrum(frequency, spectrum)
    return band_rms(frequency, spectrum, low, high)


def total(*parts):
    """Root sum of squares of independent rms contributions."""
    return float(np.sqrt(sum(part ** 2 for part in parts)))


def check_spectrum(frequency, spectrum):
    frequency = np.asarray(frequency)
    spectrum = np.asarray(spectrum)
    if frequency.ndim != 1 or frequency.shape != spectrum.shape or len(frequency) < 2:
        raise NoiseError("a spectrum needs two or more points of frequency and density")
    if not np.all(np.isfinite(spectrum)) or np.any(spectrum < 0) or np.any(np.diff(frequency) <= 0):
        raise NoiseError("the spectrum has a negative or non-finite density, or frequencies "
                         "that do not rise")


def read_spectrum(path):
    """Frequency and one-sided V^2/Hz from an ngspice wrdata file of onoise_spectrum (V/rtHz)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise NoiseError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 2:
        raise NoiseError(f"{path}: expected two columns, frequency and density")
    frequency, density = data[:, 0], data[:, 1]
    check_spectrum(frequency, density)
    return frequency, density ** 2
