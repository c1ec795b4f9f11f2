# Plots doc/plots/oscillator.png: the internal timer's frequency against supply and temperature
# at tt, from make osc
import matplotlib.pyplot as plt

from runs import figure, figures, netlist, out_folder, run, save, shown

TEMPERATURES = (0, 27, 70)
SUPPLIES = (2.7, 3.0, 3.3, 3.6)


def main():
    out = out_folder("build/osc")
    chart, axis = plt.subplots(figsize=(5.2, 3.4))
    folder = None
    for temperature, style in zip(TEMPERATURES, ("o-", "s--", "^:")):
        frequencies = []
        for supply in SUPPLIES:
            folder = run(out, "osc", f"t{temperature}_v{round(supply * 10)}")
            found = figures(folder / "run.log")
            frequencies.append(figure(found, "freq_khz", folder / "run.log"))
        axis.plot(SUPPLIES, frequencies, style, color="black", label=f"{temperature} C")
    axis.set_xlabel("VDD (V)")
    axis.set_ylabel("frequency (kHz)")
    axis.set_xticks(SUPPLIES)
    axis.grid(True, color="0.9")
    axis.legend(fontsize=8)
    chart.tight_layout(rect=(0, 0.08, 1, 1))
    save(chart, "oscillator.png", f"Internal timer at tt, typical rppd and cap_cmim: {shown(out)} "
         f"(make osc), {netlist(folder)}. The corners add -20 % (slow_cold) and +20 % (fast_hot).")


if __name__ == "__main__":
    main()
