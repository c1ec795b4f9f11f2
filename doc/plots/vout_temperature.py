# Plots doc/plots/vout_temperature.png: VOUT over 0 to 70 C after one trim at 27 C, tc bench
import numpy as np
import matplotlib.pyplot as plt

from runs import fail, figure, figures, need, netlist, out_folder, run, save, shown

CORNERS = [("tt", "black"), ("slow_cold", "tab:blue"), ("fast_hot", "tab:red")]


def sweep(folder):
    """The bench's two sweeps from 27 C, down and up, as one from 0 to 70 C."""
    halves = []
    for name in ("vout_cold.txt", "vout_hot.txt"):
        path = need(folder / name)
        try:
            data = np.loadtxt(path, ndmin=2)
        except ValueError as error:
            fail(f"cannot read {path}: {error}")
        if data.shape[1] != 2 or data.shape[0] < 3 or not np.all(np.isfinite(data)):
            fail(f"{path}: expected temperature and VOUT in two finite columns")
        halves.append(data)
    data = np.concatenate(halves)
    data = data[np.unique(data[:, 0], return_index=True)[1]]
    if data[0, 0] > 0 or data[-1, 0] < 70:
        fail(f"{folder}: the sweeps run from {data[0, 0]} to {data[-1, 0]} C, not 0 to 70 C")
    return data[:, 0], data[:, 1]


def main():
    out = out_folder("build/plots/tc")
    chart, axes = plt.subplots(figsize=(6.4, 4.0))
    kinds = set()

    for corner, colour in CORNERS:
        folder = run(out, "tc", corner)
        temperature, vout = sweep(folder)
        found = figures(folder / "run.log")
        code = figure(found, "trim_code", folder / "run.log")
        tc = figure(found, "tc_ppm", folder / "run.log")
        span = figure(found, "span_mv", folder / "run.log")
        kinds.add(netlist(folder))
        axes.plot(temperature, vout, "o-", color=colour, markersize=3,
                  label=f"{corner}: code {code:.0f}, {span * 1e3:.0f} uV span, {tc:.1f} ppm/C")

    if len(kinds) != 1:
        fail(f"the corners ran on different netlists: {', '.join(sorted(kinds))}")

    axes.axvline(27, color="0.5", linestyle=":", linewidth=1, label="trim at 27 C")
    axes.axhline(1.2, color="0.6", linewidth=0.8)
    low, high = axes.get_ylim()
    axes.set_ylim(low - 0.7 * (high - low), high)
    axes.yaxis.set_major_formatter(plt.FormatStrFormatter("%.4f"))
    axes.set_xlim(0, 70)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VOUT (V)")
    axes.set_title("VOUT against temperature after one trim at 27 C", fontsize=10)
    axes.grid(True, color="0.9")
    axes.legend(fontsize=8, loc="lower left")
    chart.tight_layout(rect=(0, 0.05, 1, 1))

    caption = (f"tc bench at tt, slow_cold and fast_hot, {kinds.pop()}, box TC over 0 to 70 C; "
               f"run {shown(out)}, doc/plots/vout_temperature.py")
    save(chart, "vout_temperature.png", caption)


if __name__ == "__main__":
    main()
