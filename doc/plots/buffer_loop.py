# Plots doc/plots/buffer_loop.png: output buffer loop gain and phase at 20 and 200 pF, pm bench
import numpy as np
import matplotlib.pyplot as plt

from runs import fail, figure, figures, need, netlist, out_folder, run, save, shown

CORNER = "tt"
LOADS = [("20p", "tab:blue"), ("200p", "tab:red")]


def loop(folder):
    path = need(folder / "loop_gain.txt")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        fail(f"cannot read {path}: {error}")
    if data.shape[1] != 3 or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        fail(f"{path}: expected frequency, gain in dB and phase in three finite columns")
    if np.any(np.diff(data[:, 0]) <= 0):
        fail(f"{path}: the frequencies do not rise")
    return data[:, 0], data[:, 1], data[:, 2]


def main():
    out = out_folder("build/plots/tt")
    chart, (gain_axes, phase_axes) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.0))
    kinds = set()

    for load, colour in LOADS:
        folder = run(out, "pm", f"{CORNER}_cload_{load}")
        frequency, gain, phase = loop(folder)
        found = figures(folder / "run.log")
        margin = figure(found, "pm_deg", folder / "run.log")
        crossing = figure(found, "ugf_khz", folder / "run.log") * 1e3
        kinds.add(netlist(folder))

        label = f"{load[:-1]} pF: unity gain at {crossing / 1e3:.1f} kHz, margin {margin:.1f} deg"
        gain_axes.semilogx(frequency, gain, color=colour, label=label)
        phase_axes.semilogx(frequency, phase, color=colour)
        phase_axes.plot([crossing, crossing], [margin - 180, -180], color=colour, linewidth=2)
        gain_axes.plot(crossing, 0, "o", color=colour, markersize=4)

    if len(kinds) != 1:
        fail(f"the loads ran on different netlists: {', '.join(sorted(kinds))}")

    gain_axes.axhline(0, color="0.5", linewidth=0.8)
    phase_axes.axhline(-180, color="0.5", linewidth=0.8)
    gain_axes.set_ylabel("loop gain (dB)")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    phase_axes.set_ylim(-360, 0)
    phase_axes.set_yticks(range(-360, 1, 90))
    phase_axes.set_xlim(frequency[0], 10e6)
    gain_axes.set_ylim(-60, 100)
    for axes in (gain_axes, phase_axes):
        axes.grid(True, which="both", color="0.92")
    gain_axes.legend(fontsize=8, loc="lower left")
    gain_axes.set_title("Output buffer loop gain, follower opened by T = H / (1 - H)", fontsize=10)
    chart.tight_layout(rect=(0, 0.04, 1, 1))

    caption = (f"pm bench at {CORNER}, cload 20 and 200 pF, {kinds.pop()}; "
               f"run {shown(out)}, doc/plots/buffer_loop.py")
    save(chart, "buffer_loop.png", caption)


if __name__ == "__main__":
    main()
