#!/usr/bin/env python3
"""model: the model's noise and droop from block runs at the corner, against the extracted
droop bench run here too."""
import re
import sys
from pathlib import Path

from lithe import measure, sim, stimulus

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import droop, noise  # noqa: E402

PERIOD = 33e-3
HOT = 70.0

# core at code 32 with S1 and S2 closed onto Ch, and the buffer on a quiet 1.2 V input
NOISE = """
Vdd vdd 0 {vdd}
Vcell vdd vdd_cell 0
Vhigh high_s 0 {vdd}
Rhigh high_s hi 1k
Rlow lo 0 1k
XBIAS vdd 0 hi lo ib_bg ib_gd ib_buf lithe_bias
XLGD ib_gd ib_gd vdd vdd sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBG vdd_cell 0 hi lo ib_bg lo lo lo lo lo hi hi hi hi hi hi lo vbg vbgf lithe_bandgap
XHOLD vbgf mid hold guard hi lo hi lo lo hi 0 lithe_hold
Vguard guard 0 1.2
Vin in 0 0 ac 1
Rin in 0 1k
Vbuf held 0 1.2 ac 1
XBUF vdd 0 hi lo ib_buf held vout lithe_buffer
Cload vout 0 200p

.control
set num_threads=1
set wr_singlescale
op
let icell = i(Vcell) * 1e6
let vb = v(vbg)
let offset = v(vout) - v(held)
echo "check core_ua $&icell vbg_v $&vb offset_v $&offset"
dc temp 0 70 70
let drift = (v(vout)[1] - v(held)[1]) - (v(vout)[0] - v(held)[0])
echo "check drift_v $&drift"
noise v(hold) vin dec 20 0.01 100meg 1
setplot noise1
wrdata hold_noise.txt onoise_spectrum onoise_n.xbg.xrs.nr1 onoise_n.xbg.xr1.nr1
noise v(vout) vbuf dec 20 0.01 1k
setplot noise3
wrdata buffer_noise.txt onoise_spectrum
quit
.endc
"""

# The hold core in the hold state at 70 C, with HOLD held at node 0 by a source. The
# ground sits at the held level, so the source's current resolves femtoamps. S2 opens at
# 1 ms, S1 at 1.5 ms and G closes at 2 ms, as in the sequence.
HOLD = """
XHOLD vbgf mid hold guard h_s1 h_s1b h_s2 h_s2b h_g h_gb vss lithe_hold
XGUARD vdd vss h_en ib_gd hold guard lithe_guard
XBUF vdd vss h_en h_enb ib_buf hold vout lithe_buffer
XBIAS vdd vss h_en h_enb ib_bg ib_gd ib_buf lithe_bias
XLS1 vdd vss s1 s1b h_s1 h_s1b lithe_ls
XLS2 vdd vss s2 s2b h_s2 h_s2b lithe_ls
XLG vdd vss g gb h_g h_gb lithe_ls
XLEN vdd vss en enb h_en h_enb lithe_ls
XMBG ib_bg ib_bg vdd vdd sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vss vss 0 -1.2
Vdd vdd vss {vdd}
Vcore core 0 0
Rs core vbgf 6Meg
Cload vout vss 200p
Vheld hold 0 dc 0 ac 1
Ven en_s vss {vddl}
Venb enb_s vss 0
Vs1 s1_s vss pwl(0 {vddl} 1.5m {vddl} 1.5001m 0)
Vs1b s1b_s vss pwl(0 0 1.5m 0 1.5001m {vddl})
Vs2 s2_s vss pwl(0 {vddl} 1m {vddl} 1.0001m 0)
Vs2b s2b_s vss pwl(0 0 1m 0 1.0001m {vddl})
Vg g_s vss pwl(0 0 2m 0 2.0001m {vddl})
Vgb gb_s vss pwl(0 {vddl} 2m {vddl} 2.0001m 0)
Ren en_s en 1k
Renb enb_s enb 1k
Rs1 s1_s s1 1k
Rs1b s1b_s s1b 1k
Rs2 s2_s s2 1k
Rs2b s2b_s s2b 1k
Rg g_s g 1k
Rgb gb_s gb 1k
.options reltol=1e-6 vntol=1e-9 abstol=1e-16

.control
set num_threads=1
save i(vheld)
tran 1u 4m 0 1u
meas tran leak avg i(vheld) from=3m to=4m
let q = integ(i(vheld))
meas tran qbefore find q at=0.9m
meas tran qafter find q at=3m
let charge = qafter - qbefore - leak * 2.1m
echo "check charge_c $&charge leakage_a $&leak"
ac lin 1 1k 1k
let capacitance = -imag(i(vheld)) / (2 * pi * 1k)
echo "check capacitance_f $&capacitance"
quit
.endc
"""


def figures(log, prefix):
    """name = number pairs from the 'check' lines of a run's log."""
    found = {}
    for line in re.findall(rf"(?m)^{prefix} (.*)$", log):
        words = line.split()
        for name, value in zip(words[0::2], words[1::2]):
            found[name] = float(value)
    return found


def droop_bench(corner):
    """The droop bench of the sign-off rows, here on the extracted core at 70 C."""
    text = (ROOT / "benches/droop.sp").read_text()
    body = re.sub(r"(?ms)^\.end\s*$", "", text.split("\n", 1)[1])
    log = corner.run("droop", corner.deck("droop bench, extracted", body, temp=HOT))
    values = re.findall(r"(?m)^droop_uv = (\S+)$", log)
    if len(values) != 1:
        raise measure.MeasureError("the droop bench printed no droop_uv")
    return float(values[0]) * 1e-6


def check_rppd(frequency, spectrum):
    """R1 carries the core's PTAT current, so its share of the HOLD spectrum must show both
    flicker (rising towards 0.1 Hz) and a thermal floor."""
    low, high = noise.spectrum_at(frequency, spectrum, [0.1, 10.0])
    if not high > 0 or low < 1.5 * high:
        raise measure.MeasureError(f"R1 shows no flicker or no thermal noise in .noise "
                                   f"({low:.3g} and {high:.3g} V^2/Hz at 0.1 and 10 Hz)")


def main():
    corner = sim.Corner()
    table = stimulus.trim_table(corner)
    code = min(table, key=lambda code: abs(table[code] - 1.2))

    log = corner.run("noise", corner.deck("model noise runs", NOISE))
    check = figures(log, "check")
    if check.get("core_ua", 0) < 3 or not 1.1 < check.get("vbg_v", 0) < 1.3:
        raise measure.MeasureError(f"the core is not running in the noise run: {check}")
    if "Using SPARSE" not in log or "KLU" in log:
        raise measure.MeasureError("the noise runs must use SPARSE, since KLU breaks .noise")
    try:
        frequency, (hold, resistor, core_resistor) = noise.read_spectra(
            corner.folder / "hold_noise.txt", 3)
        buffer = noise.read_spectrum(corner.folder / "buffer_noise.txt")
    except noise.NoiseError as error:
        raise measure.MeasureError(str(error)) from error
    check_rppd(frequency, core_resistor)

    offset, drift = check.get("offset_v"), check.get("drift_v")
    if offset is None or drift is None:
        raise measure.MeasureError("the noise run printed no buffer offset or drift")

    log = corner.run("hold", corner.deck("model hold runs at 70 C", HOLD, temp=HOT))
    check = figures(log, "check")
    for name in ("charge_c", "leakage_a", "capacitance_f"):
        if name not in check:
            raise measure.MeasureError(f"the hold run printed no {name}")
    capacitance = check["capacitance_f"]
    if not 30e-12 < capacitance < 50e-12:
        raise measure.MeasureError(f"HOLD reads {capacitance * 1e12:.3g} pF, not a 40 pF hold")

    parts = noise.output_estimate((frequency, hold), resistor, buffer, capacitance,
                                  corner.temp + 273.15, PERIOD)
    modelled = droop.droop(check["charge_c"], check["leakage_a"], capacitance)
    extracted = droop_bench(corner)

    print(f"ch_pf = {capacitance * 1e12:.4f}")
    print(f"rs_mohm = {parts['resistance'] * 1e-6:.4f}")
    print(f"corner_hz = {parts['corner']:.2f}")
    print(f"noise_core_uv = {parts['core'] * 1e6:.3f}")
    print(f"noise_ktc_uv = {parts['ktc'] * 1e6:.3f}")
    print(f"noise_buffer_uv = {parts['buffer'] * 1e6:.3f}")
    print(f"noise_uvrms = {parts['total'] * 1e6:.3f}")
    print(f"pedestal_charge_fc = {check['charge_c'] * 1e15:.4f}")
    print(f"leakage_fa = {check['leakage_a'] * 1e15:.4f}")
    print(f"model_droop_uv = {modelled * 1e6:.3f}")
    print(f"extracted_droop_uv = {extracted * 1e6:.3f}")
    print(f"droop_agreement = {droop.agreement(modelled, extracted):.4f}")

    # error terms of VOUT
    print(f"trim_code = {code}")
    print(f"trim_residual_mv = {abs(table[code] - 1.2) * 1e3:.4f}")
    print(f"pedestal_uv = {check['charge_c'] / capacitance * 1e6:.3f}")
    print(f"buffer_offset_mv = {offset * 1e3:.4f}")
    print(f"buffer_drift_mv = {drift * 1e3:.4f}")
    print(f"step_model_mv = {modelled * 1e3:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, droop.DroopError, noise.NoiseError) as error:
        sys.exit(f"error: {error}")
