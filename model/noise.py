"""Output noise of the sampled reference from .noise spectra."""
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
    inside = np.interp(np.log(np.maximum(at, frequency[0])), np.log(frequency),
                       np.log(np.maximum(spectrum, 1e-300)))
    return np.where(at > frequency[-1], 0.0, np.exp(inside))


def held_spectrum(frequency, spectrum, period, band, aliases, chunk=4000):
    """The held output's density at the frequencies band, folding aliases images each side.

    A sampler with a zero-order hold turns the input spectrum S_in into

        S_h(f) = sinc^2(pi f Ts) * sum_n S_in(f - n / Ts)

    (A Sampled Voltage Reference, section 2.5.1, equation 2.13). Spectra here are one-sided,
    so the sum runs over |f - n / Ts|. White noise of density S0 and bandwidth B comes out as
    2 B / fs S0 sinc^2 (equation 2.14), and a pure 1/f spectrum from 1 mHz gains about 1.31 in
    rms from 0.1 to 10 Hz, because the images near each multiple of fs fold back too."""
    band = np.asarray(band, dtype=float)
    folded = np.zeros_like(band)
    for start in range(-aliases, aliases + 1, chunk):
        images = np.arange(start, min(start + chunk, aliases + 1)) / period
        folded += spectrum_at(frequency, spectrum,
                              np.abs(band[:, None] - images[None, :])).sum(axis=1)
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


def held_white_share(period, low=0.1, high=10.0):
    """Share of a held white sequence's variance that falls from low to high:
    2 Ts times the integral of sinc^2(pi f Ts) over the band."""
    grid = np.linspace(low, high, 4000)
    return float(2 * period * np.trapezoid(sinc_squared(grid, period), grid))


def output_estimate(hold, resistor, buffer, capacitance, kelvin, period, low=0.1, high=10.0):
    """rms parts and total of the output noise from low to high: the core's noise at HOLD
    through Rs and Ch, sampled and held, kT/C of Ch, sampled and held, and the buffer's own
    noise at VOUT, added as powers.

    hold is (frequency, V^2/Hz) at HOLD with S1 and S2 closed, resistor the share of that
    spectrum that Rs makes (its kT/C part), and buffer the buffer's own spectrum at VOUT. The
    filter corner comes from Rs, read from the resistor's spectrum at its lowest frequency, and
    from Ch."""
    frequency, spectrum = hold
    check_spectrum(frequency, resistor)
    resistance = resistor[0] / (4 * BOLTZMANN * kelvin)
    corner = 1 / (2 * np.pi * resistance * capacitance)
    core = np.maximum(np.asarray(spectrum) - np.asarray(resistor), 0.0)
    parts = {
        "core": sampled_rms(frequency, core, period, corner, low, high),
        "ktc": ktc_rms(capacitance, kelvin) * np.sqrt(held_white_share(period, low, high)),
        "buffer": in_band(*buffer, low, high),
    }
    parts["total"] = total(*parts.values())
    parts["corner"] = corner
    parts["resistance"] = resistance
    return parts


def sawtooth_tone(step, period, low=0.1, high=10.0):
    """In-band rms of a sawtooth of peak-to-peak step repeating every period, the droop that
    each refresh resets: its k-th harmonic at k / period has an rms of step / (pi k sqrt 2)."""
    if not step >= 0 or not period > 0:
        raise NoiseError(f"a sawtooth needs a step of 0 or more and a period above 0, not "
                         f"{step} and {period}")
    power = 0.0
    harmonic = 1
    while harmonic / period <= high:
        if harmonic / period >= low:
            power += (step / (np.pi * harmonic * np.sqrt(2))) ** 2
        harmonic += 1
    return float(np.sqrt(power))


def resistor_spectrum(frequency, resistance, capacitance, kelvin):
    """Thermal noise of Rs at HOLD, through the pole that Rs makes with Ch."""
    corner = 1 / (2 * np.pi * resistance * capacitance)
    return 4 * BOLTZMANN * kelvin * resistance / (1 + (np.asarray(frequency) / corner) ** 2)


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


def read_spectra(path, columns=1):
    """Frequency and one-sided V^2/Hz spectra from an ngspice wrdata file (wr_singlescale) of
    columns noise densities in V/rtHz."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise NoiseError(f"cannot read {path}: {error}") from error
    if data.shape[1] != columns + 1:
        raise NoiseError(f"{path}: expected {columns + 1} columns, frequency and densities")
    frequency = data[:, 0]
    spectra = [data[:, index] ** 2 for index in range(1, columns + 1)]
    for spectrum in spectra:
        check_spectrum(frequency, spectrum)
    return frequency, spectra


def read_spectrum(path):
    """Frequency and one-sided V^2/Hz from an ngspice wrdata file of onoise_spectrum (V/rtHz)."""
    frequency, (spectrum,) = read_spectra(path)
    return frequency, spectrum
