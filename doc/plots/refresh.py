# Plots doc/plots/refresh.png: the first refresh after START at tt, whole bench
import re
import sys

import matplotlib.pyplot as plt

from runs import ROOT, fail, need, netlist, out_folder, run, save, shown

sys.path.insert(0, str(ROOT / "benches"))
from lithe import measure, stimulus  # noqa: E402

CORNER = "tt"
BEFORE = 1e-3
AFTER = 6e-3
# read a cycle after G closes and BG_EN falls at cycle 4, clear of their edges
HELD_AFTER = 5e-3
LINES = [("bgen", "BG_EN"), ("s1", "S1"), ("s2", "S2"), ("g", "G")]


def supply(folder):
    path = need(folder / "header.spice")
    found = re.findall(r"(?m)^\.param vdd=(\S+)", path.read_text())
    if len(found) != 1:
        fail(f"{path} sets no single vdd")
    return float(found[0])


def main():
    out = out_folder("build/plots/tt")
    folder = run(out, "whole", CORNER)
    vdd = supply(folder)
    try:
        wave = measure.read_wrdata(need(folder / "whole.dat"), stimulus.SAVED)
    except measure.MeasureError as error:
        fail(str(error))
    for name in stimulus.SAVED:
        if name != "ivdd":
            wave[name] = wave[name] + stimulus.GROUND

    # the first BG_EN pulse is START, the second the first refresh
    time = wave["time"]
    starts = measure.rising_edges(time, wave["bgen"], vdd / 2)
    if len(starts) < 2:
        fail(f"{folder / 'whole.dat'} holds {len(starts)} BG_EN pulses, not START and a refresh")
    start = starts[1]
    if start + AFTER > time[-1]:
        fail(f"the run ends {(time[-1] - start) * 1e3:.2f} ms after the refresh")
    inside = (time >= start - BEFORE) & (time <= start + AFTER)
    shifted = (time[inside] - start) * 1e3

    chart, (logic, analog) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.0),
                                          gridspec_kw={"height_ratios": [1, 1.6]})

    for row, (name, label) in enumerate(LINES):
        level = (len(LINES) - 1 - row) * 1.5
        logic.plot(shifted, level + wave[name][inside] / vdd, color="black", linewidth=1)
        logic.text(-BEFORE * 1e3 - 0.15, level + 0.5, label, ha="right", va="center", fontsize=8)
    logic.text(AFTER * 1e3 - 0.1, 1.5 * len(LINES) - 0.6, "high: on or closed", ha="right",
               va="center", fontsize=7, color="0.4")
    logic.set_yticks([])
    logic.set_ylim(-0.3, 1.5 * len(LINES) - 0.2)
    logic.set_title(f"First refresh after START, cycle 0 at {start * 1e3:.2f} ms into the run",
                    fontsize=10)

    for name, label, colour in (("hold", "HOLD", "tab:blue"), ("vout", "VOUT", "tab:red")):
        before = measure.value_at(time, wave[name], start)
        held = measure.value_at(time, wave[name], start + HELD_AFTER) - before
        peak = measure.refresh_step(time, wave[name], [start], AFTER)
        analog.plot(shifted, (wave[name][inside] - before) * 1e3, color=colour,
                    label=f"{label} about {before:.5f} V: peak {peak * 1e6:.1f} uV, "
                          f"{held * 1e6:+.2f} uV at cycle 5")
    analog.axhline(0, color="0.6", linewidth=0.8)
    low, high = analog.get_ylim()
    analog.set_ylim(low, high + 0.5 * (high - low))
    analog.set_ylabel("change from cycle 0 (mV)")
    analog.set_xlabel("time from cycle 0 (ms), one CLK cycle a ms")
    analog.legend(fontsize=8, loc="upper right")

    for axes in (logic, analog):
        axes.set_xlim(-BEFORE * 1e3, AFTER * 1e3)
        axes.grid(True, axis="x", color="0.9")
    chart.tight_layout(rect=(0.03, 0.04, 1, 1))

    caption = (f"whole bench at {CORNER}, {netlist(folder)}, sequencer RTL under d_cosim; "
               f"run {shown(out)}, doc/plots/refresh.py")
    save(chart, "refresh.png", caption)


if __name__ == "__main__":
    main()
