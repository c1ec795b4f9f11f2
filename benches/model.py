#!/usr/bin/env python3
"""model: the model's noise and droop from block runs at the corner, against the extracted
droop bench run here too."""
import re
import sys
from pathlib import Path

import held
from lithe import measure, sim, stimulus

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import droop, noise  # noqa: E402

PERIOD = 33e-3
HOT = 70.0
# refresh intervals in cycles of the 1 kHz CLK, S2 open for all but one of them
INTERVALS = (33, 66, 132, 264)
CYCLE = 1e-3
LONG_HOLD = 264e-3
# the droop budget's leakage allowance for silicon
LEAKAGE_ALLOWANCE = 100e-15
# The long case is judged against a floor of 2 uV, the least figure that the droop bench
# resolves after a 224 ms transient, where the specification's 20 uV floor would pass anything.
LONG_FLOOR = 2e-6

# core at code 32 with S1 and S2 closed onto Ch, and the buffer on a quiet 1.2 V input
NOISE = """
Vdd vdd 0 {vdd}
Vcell vdd vdd_cell 0
Vhigh high_s 0 {vdd}
Rhigh high_s hi 1k
Rlow lo 0 1k
XBIAS vdd 0 hi lo ib_bg ib_gd ib_buf 0 lithe_bias
XLGD ib_gd ib_gd vdd vdd sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBG vdd_cell 0 hi lo ib_bg hi hi hi hi hi lo vbg vbgf lithe_bandgap
XHOLD vbgf mid hold guard hi lo hi lo lo hi 0 lithe_hold
Vguard guard 0 1.2
Vin in 0 0 ac 1
Rin in 0 1k
Vbuf held 0 1.2 ac 1
XBUF vdd 0 hi lo ib_buf held vout lithe_buffer
Cload vout 0 200p

* Rs from the impedance at VBGF at 1 mHz, where VBG is a short and Ch an open, since the
* extracted core has no device names whose noise could be read
Irs 0 vbgf dc 0 ac 0

* one core resistor strip at R1's 1 uA, whose noise must show flicker and a thermal floor
Istrip 0 strip dc 1u ac 1

* Rs and RZ carry no current, which can leave the matrix singular, so every node gets a
* shunt of 1 fS, as in the tc deck.
.options rshunt=1e15
XSTRIP strip 0 0 rppd w=2u l=59.45u

.control
set num_threads=1
set wr_singlescale
op
let icell = i(Vcell) * 1e6
let vb = v(vbg)
let offset = v(vout) - v(held)
echo "check core_ua $&icell vbg_v $&vb offset_v $&offset"
alter @irs[acmag] = 1
ac lin 1 1m 1m
let rs = real(v(vbgf))
echo "check rs_ohm $&rs"
alter @irs[acmag] = 0
dc temp 0 70 70
let drift = (v(vout)[1] - v(held)[1]) - (v(vout)[0] - v(held)[0])
echo "check drift_v $&drift"
noise v(hold) vin dec 20 0.01 100meg 1
setplot noise1
wrdata hold_noise.txt onoise_spectrum
noise v(vout) vbuf dec 20 0.01 1k
setplot noise3
wrdata buffer_noise.txt onoise_spectrum
noise v(strip) istrip dec 20 0.01 100
setplot noise5
wrdata strip_noise.txt onoise_spectrum
quit
.endc
"""

# lithe_hold alone, with HOLD and GUARD held at the held level (node 0) by sources, so the
# current of Vheld is what reaches HOLD. S2 opens at 1 ms through its level shifter while S1
# joins MID to VBGF and Rs, as in a refresh. The sources' dc values give the hold state (S1
# and S2 open, G closed) to the operating point.
HOLD = """
XHOLD vbgf mid hold guard h_s1 h_s1b h_s2 h_s2b h_g h_gb vss lithe_hold
XLS2 vdd vss s2 s2b h_s2 h_s2b lithe_ls
Vss vss 0 -1.2
Vdd vdd vss {vdd}
Vheld hold 0 dc 0 ac 1
Vguard guard 0 0
Vcore core 0 0
Rs core vbgf 6Meg
Vs1 h_s1 vss dc 0 pwl(0 {vdd} 2m {vdd})
Vs1b h_s1b vss dc {vdd} pwl(0 0 2m 0)
Vg h_g vss dc {vdd} pwl(0 0 2m 0)
Vgb h_gb vss dc 0 pwl(0 {vdd} 2m {vdd})
Vs2 s2_s vss dc 0 pwl(0 {vddl} 1m {vddl} 1.0001m 0)
Vs2b s2b_s vss dc {vddl} pwl(0 0 1m 0 1.0001m {vddl})
Rs2 s2_s s2 1k
Rs2b s2b_s s2b 1k
.options reltol=1e-6 vntol=1e-9 abstol=1e-16

.control
set num_threads=1
op
let leak = i(vheld)
echo "check leakage_a $&leak"
set leakage = "$&leak"
save i(vheld)
tran 1u 1.2m 0 1u
let q = integ(i(vheld))
meas tran qbefore find q at=0.999m
meas tran qhigh max q from=1m to=1.2m
meas tran qlow min q from=1m to=1.2m
meas tran qafter find q at=1.2m
let charge = qafter - qbefore - $leakage * 0.201m
let peak = max(abs(qhigh - qbefore), abs(qlow - qbefore))
echo "check charge_c $&charge peak_c $&peak"
ac lin 1 1k 1k
let capacitance = -imag(i(vheld)) / (2 * pi * 1k)
echo "check capacitance_f $&capacitance"
quit
.endc
"""

# The screen reads the hold at 27 C, 224 ms apart inside a TM=10 hold
SCREEN_TEMP = 27.0
SCREEN_HOLD = 224e-3


def figures(log, prefix):
    """name = number pairs from the 'check' lines of a run's log."""
    found = {}
    for line in re.findall(rf"(?m)^{prefix} (.*)$", log):
        words = line.split()
        for name, value in zip(words[0::2], words[1::2]):
            found[name] = float(value)
    return found


def hold_terms(corner, temp):
    """Charge, peak charge, leakage and Ch of lithe_hold alone at temp."""
    deck = corner.deck(f"model hold runs at {temp:g} C", HOLD, temp=temp)
    log = corner.run(f"hold_{temp:g}", deck)
    check = figures(log, "check")
    for name in ("charge_c", "peak_c", "leakage_a", "capacitance_f"):
        if name not in check:
            raise measure.MeasureError(f"the hold run at {temp:g} C printed no {name}")
    if not 30e-12 < check["capacitance_f"] < 50e-12:
        raise measure.MeasureError(f"HOLD reads {check['capacitance_f'] * 1e12:.3g} pF, "
                                   "not a 40 pF hold")
    return check


def predicted_end(terms, hold_time):
    """The model's signed move of HOLD at the end of a hold of hold_time."""
    return droop.held_shift(terms["charge_c"], terms["leakage_a"], terms["capacitance_f"],
                            hold_time=hold_time)


def extracted_end(corner, hold_time, temp):
    """The droop bench's signed move of HOLD at the end of the hold, on the extracted core."""
    name = f"droop_{hold_time * 1e3:g}ms_{temp:g}c"
    log = corner.run(name, corner.deck(f"droop bench, {hold_time * 1e3:g} ms at {temp:g} C",
                                       held.deck(hold_time, convergence=False), temp=temp))
    opens, held_time = held.hold_window(log)
    wave = measure.read_wrdata(corner.folder / held.RUNS["gear"], ["hold"])
    return held.held_figures(wave["time"], wave["hold"], opens, held_time)["end"]


def noise_parts(spectra, capacitance, celsius, period=PERIOD):
    """The noise estimate's parts at a corner temperature in C."""
    hold, resistor, buffer = spectra
    return noise.output_estimate(hold, resistor, buffer, capacitance, celsius + 273.15, period)


def check_rppd(frequency, spectrum):
    """A core strip at R1's current must show both flicker (rising towards 0.1 Hz) and a
    thermal floor in .noise."""
    low, high = noise.spectrum_at(frequency, spectrum, [0.1, 10.0])
    if not high > 0 or low < 1.5 * high:
        raise measure.MeasureError(f"rppd shows no flicker or no thermal noise in .noise "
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
    if not check.get("rs_ohm", 0) > 0:
        raise measure.MeasureError(f"the noise run read no Rs: {check}")
    try:
        frequency, hold = noise.read_spectrum(corner.folder / "hold_noise.txt")
        buffer = noise.read_spectrum(corner.folder / "buffer_noise.txt")
        check_rppd(*noise.read_spectrum(corner.folder / "strip_noise.txt"))
    except noise.NoiseError as error:
        raise measure.MeasureError(str(error)) from error

    offset, drift = check.get("offset_v"), check.get("drift_v")
    if offset is None or drift is None:
        raise measure.MeasureError("the noise run printed no buffer offset or drift")

    hot = hold_terms(corner, HOT)
    screen = hold_terms(corner, SCREEN_TEMP)
    capacitance = hot["capacitance_f"]
    resistor = noise.resistor_spectrum(frequency, check["rs_ohm"], capacitance,
                                       corner.temp + 273.15)
    spectra = ((frequency, hold), resistor, buffer)
    parts = noise_parts(spectra, capacitance, corner.temp)

    modelled = predicted_end(hot, droop.HOLD_TIME)
    extracted = extracted_end(corner, droop.HOLD_TIME, HOT)
    modelled_long = predicted_end(screen, SCREEN_HOLD)
    extracted_long = extracted_end(corner, SCREEN_HOLD, SCREEN_TEMP)
    modelled_264 = predicted_end(hot, LONG_HOLD)
    extracted_264 = extracted_end(corner, LONG_HOLD, HOT)

    print(f"ch_pf = {capacitance * 1e12:.4f}")
    print(f"rs_mohm = {parts['resistance'] * 1e-6:.4f}")
    print(f"corner_hz = {parts['corner']:.2f}")
    print(f"noise_core_uv = {parts['core'] * 1e6:.3f}")
    print(f"noise_ktc_uv = {parts['ktc'] * 1e6:.3f}")
    print(f"noise_buffer_uv = {parts['buffer'] * 1e6:.3f}")
    print(f"noise_uvrms = {parts['total'] * 1e6:.3f}")
    print(f"s2_charge_fc = {hot['charge_c'] * 1e15:.4f}")
    print(f"peak_charge_fc = {hot['peak_c'] * 1e15:.4f}")
    print(f"leakage_fa = {hot['leakage_a'] * 1e15:.4f}")
    print(f"model_droop_uv = "
          f"{droop.droop(hot['charge_c'], hot['leakage_a'], capacitance) * 1e6:.3f}")
    print(f"model_spike_uv = {droop.spike(hot['peak_c'], capacitance) * 1e6:.3f}")
    print(f"model_held_end_uv = {modelled * 1e6:.3f}")
    print(f"extracted_held_end_uv = {extracted * 1e6:.3f}")
    print(f"droop_agreement = {droop.agreement(modelled, extracted):.4f}")

    # the screen's case: 224 ms at 27 C
    print(f"leakage_27c_fa = {screen['leakage_a'] * 1e15:.4f}")
    print(f"screen_shift_model_uv = "
          f"{droop.leakage_shift(screen['leakage_a'], capacitance, SCREEN_HOLD) * 1e6:.4f}")
    print(f"model_held_end_long_uv = {modelled_long * 1e6:.3f}")
    print(f"extracted_held_end_long_uv = {extracted_long * 1e6:.3f}")
    print(f"droop_agreement_long = "
          f"{droop.agreement(modelled_long, extracted_long, floor=LONG_FLOOR):.4f}")

    # the long-hold mode: 264 ms at 70 C
    print(f"model_held_end_264_uv = {modelled_264 * 1e6:.3f}")
    print(f"extracted_held_end_264_uv = {extracted_264 * 1e6:.3f}")
    print(f"droop_agreement_264 = {droop.agreement(modelled_264, extracted_264):.4f}")

    # Each interval's noise estimate, and the tone of the droop's sawtooth, whose leakage part
    # each refresh resets (the pedestal is the same every hold and makes no tone): from the
    # model's leakage at 70 C and from the budget's silicon allowance.
    for cycles in INTERVALS:
        period = cycles * CYCLE
        hold_time = period - CYCLE
        estimate = noise_parts(spectra, capacitance, corner.temp, period)["total"]
        tone = noise.sawtooth_tone(abs(hot["leakage_a"]) * hold_time / capacitance, period)
        allowance = noise.sawtooth_tone(LEAKAGE_ALLOWANCE * hold_time / capacitance, period)
        hold_droop = droop.droop(hot["charge_c"], hot["leakage_a"], capacitance, hold_time)
        print(f"model_droop_{cycles}_uv = {hold_droop * 1e6:.3f}")
        print(f"noise_{cycles}_uvrms = {estimate * 1e6:.3f}")
        print(f"tone_{cycles}_uv = {tone * 1e6:.4f}")
        print(f"tone_allowance_{cycles}_uv = {allowance * 1e6:.3f}")

    # error terms of VOUT
    print(f"trim_code = {code}")
    print(f"trim_residual_mv = {abs(table[code] - 1.2) * 1e3:.4f}")
    print(f"s2_charge_shift_uv = {hot['charge_c'] / capacitance * 1e6:.3f}")
    print(f"buffer_offset_mv = {offset * 1e3:.4f}")
    print(f"buffer_drift_mv = {drift * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, droop.DroopError, noise.NoiseError) as error:
        sys.exit(f"error: {error}")
