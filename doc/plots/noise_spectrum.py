# Plots doc/plots/noise_spectrum.png: the modelled output noise spectrum at tt, model bench
import re
import sys

import numpy as np
import matplotlib.pyplot as plt

from runs import ROOT, fail, figure, figures, need, netlist, out_folder, run, save, shown

sys.path.insert(0, str(ROOT))
from model import noise  # noqa: E402

CORNER = "tt"
# one refresh, 33 cycles of the 1 kHz clock
PERIOD = 33e-3
LOW = 0.1
HIGH = 10.0
TOP = 15.0
# images folded out to ten times the Rs Ch corner, as noise.sampled_rms does
REACH = 10.0
AGREEMENT = 0.01


def spectra(folder, name):
    """The densities of one wrdata file of the noise run, by vector name."""
    deck = need(folder / "noise.sp")
    lines = re.findall(rf"(?m)^wrdata {re.escape(name)} (.+)$", deck.read_text())
    if len(lines) != 1:
        fail(f"{deck} has no single wrdata line for {name}")
    names = lines[0].split()
    try:
        frequency, densities = noise.read_spectra(need(folder / name), len(names))
    except noise.NoiseError as error:
        fail(str(error))
    return frequency, dict(zip(names, densities))


def vector(found, name, path):
    if name not in found:
        fail(f"{path} holds no {name}")
    return found[name]


def density(spectrum):
    return np.sqrt(spectrum) * 1e6


def temperature(folder):
    path = need(folder / "header.spice")
    found = re.findall(r"(?m)^\.temp (\S+)", path.read_text())
    if len(found) != 1:
        fail(f"{path} sets no single temperature")
    return float(found[0])


def main():
    out = out_folder("build/plots/tt")
    folder = run(out, "model", CORNER)
    log = folder / "command.log"
    found = figures(log)
    capacitance = figure(found, "ch_pf", log) * 1e-12
    printed = {part: figure(found, f"noise_{part}_uv", log) * 1e-6
               for part in ("core", "ktc", "buffer")}
    printed["total"] = figure(found, "noise_uvrms", log) * 1e-6
    kelvin = temperature(folder) + 273.15

    frequency, hold_vectors = spectra(folder, "hold_noise.txt")
    hold = vector(hold_vectors, "onoise_spectrum", folder / "hold_noise.txt")
    resistor = noise.resistor_spectrum(frequency, figure(found, "rs_mohm", log) * 1e6,
                                       capacitance, kelvin)
    buffer_frequency, buffer_vectors = spectra(folder, "buffer_noise.txt")
    buffer = vector(buffer_vectors, "onoise_spectrum", folder / "buffer_noise.txt")

    # the bench's own estimate, redone from its files
    parts = noise.output_estimate((frequency, hold), resistor, (buffer_frequency, buffer),
                                  capacitance, kelvin, PERIOD, LOW, HIGH)
    for part, value in printed.items():
        if abs(parts[part] - value) > AGREEMENT * value:
            fail(f"the files give {parts[part] * 1e6:.3f} uV of {part} noise, the bench printed "
                 f"{value * 1e6:.3f} uV")

    # spectra at VOUT, equation 2.13 for the core and the held white kT/C of Ch
    band = np.geomspace(LOW, TOP, 400)
    core = np.maximum(hold - resistor, 0.0)
    aliases = int(np.ceil(REACH * parts["corner"] * PERIOD))
    held_core = noise.held_spectrum(frequency, core, PERIOD, band, aliases)
    ktc = noise.BOLTZMANN * kelvin / capacitance
    held_ktc = ktc * 2 * PERIOD * noise.sinc_squared(band, PERIOD)
    own = noise.spectrum_at(buffer_frequency, buffer, band)
    output = held_core + held_ktc + own
    unsampled = noise.spectrum_at(frequency, hold, band)

    in_band = noise.band_rms(band, output, LOW, HIGH)
    if abs(in_band - parts["total"]) > AGREEMENT * parts["total"]:
        fail(f"the plotted spectrum gives {in_band * 1e6:.3f} uV from {LOW} to {HIGH} Hz, "
             f"the model {parts['total'] * 1e6:.3f} uV")

    chart, axes = plt.subplots(figsize=(6.4, 4.4))
    axes.axvspan(LOW, HIGH, color="0.93", zorder=0, label=f"{LOW:g} to {HIGH:g} Hz band")
    axes.loglog(band, density(output), color="black", linewidth=1.8,
                label=f"VOUT, held and folded: {parts['total'] * 1e6:.1f} uVrms in band")
    axes.loglog(band, density(held_core), color="tab:blue", linewidth=1,
                label=f"core through Rs and Ch, held: {parts['core'] * 1e6:.1f} uVrms")
    axes.loglog(band, density(held_ktc), color="tab:green", linewidth=1,
                label=f"kT/C of Ch, held: {parts['ktc'] * 1e6:.1f} uVrms")
    axes.loglog(band, density(own), color="tab:orange", linewidth=1,
                label=f"buffer at VOUT: {parts['buffer'] * 1e6:.1f} uVrms")
    axes.loglog(band, density(unsampled), color="tab:blue", linestyle="--", linewidth=1,
                label=f"HOLD with S1 and S2 closed, not sampled: "
                      f"{noise.in_band(frequency, hold, LOW, HIGH) * 1e6:.1f} uVrms")
    axes.set_xlim(LOW, TOP)
    for axis in (axes.xaxis, axes.yaxis):
        axis.set_major_formatter(plt.FuncFormatter(lambda value, _: f"{value:g}"))
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise density (uV/rtHz)")
    axes.set_title(f"Modelled output noise, refresh every {PERIOD * 1e3:.0f} ms "
                   f"(equation 2.13)", fontsize=10)
    axes.grid(True, which="both", color="0.88")
    axes.legend(fontsize=7.5, loc="lower left")
    chart.tight_layout(rect=(0, 0.05, 1, 1))

    caption = (f"model bench at {CORNER}: Python model (model/noise.py) on .noise runs of the "
               f"{netlist(folder)}; run {shown(out)}, "
               f"doc/plots/noise_spectrum.py")
    save(chart, "noise_spectrum.png", caption)


if __name__ == "__main__":
    main()
