"""Waveform measures of the benches."""
import numpy as np


# Raised wherever a waveform cannot give its figure, so that no bench prints a default
class MeasureError(Exception):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale, as a dict."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != len(names) + 1:
        raise MeasureError(f"{path}: expected {len(names) + 1} columns, got {data.shape[1]} "
                           f"in {data.shape[0]} rows")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time is not increasing or a value is not finite")
    columns = {"time": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, index + 1]
    return columns


def rising_edges(time, value, threshold):
    """Times where value crosses threshold upwards, linearly interpolated."""
    below = value < threshold
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def falling_edges(time, value, threshold):
    return rising_edges(time, -value, -threshold)


def value_at(time, value, when):
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"{when:.6g} s lies outside the run ({time[0]:.6g} to {time[-1]:.6g} s)")
    return float(np.interp(when, time, value))


def mean_between(time, value, start, stop):
    """Time average of value from start to stop (trapezoids on the simulator's own steps)."""
    if not start < stop:
        raise MeasureError("the averaging window is empty")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([value_at(time, value, start)], value[inside], [value_at(time, value, stop)]))
    return float(np.trapezoid(v, t) / (stop - start))


def refresh_step(time, vout, starts, window):
    """Largest |VOUT - VOUT just before the refresh| over every refresh window."""
    if len(starts) == 0:
        raise MeasureError("no refresh to judge")
    worst = 0.0
    for start in starts:
        before = value_at(time, vout, start)
        stop = start + window
        value_at(time, vout, stop)
        inside = (time >= start) & (time <= stop)
        worst = max(worst, float(np.max(np.abs(vout[inside] - before))))
    return worst


def output_error(time, vout, start, target):
    """Largest |VOUT - target| from start to the end of the run."""
    value_at(time, vout, start)
    inside = time >= start
    return float(np.max(np.abs(vout[inside] - target)))


def settle_time(time, vout, enable, refresh, final_at, tolerance):
    """Time from enable to the last moment before the refresh that VOUT lies more than
    tolerance from its value at final_at, which is taken after that refresh."""
    if not enable < refresh < final_at:
        raise MeasureError("enable, refresh and final times are out of order")
    final = value_at(time, vout, final_at)
    value_at(time, vout, enable)
    inside = (time >= enable) & (time < refresh)
    outside = inside & (np.abs(vout - final) > tolerance)
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return float(time[last] - enable)


def error_at_opening(time, hold, vbg, opened, settle=0.5e-3, lead=1e-6):
    """Signed error of a refresh whose S2 opens at time opened: HOLD settle after the opening
    against VBG lead before it."""
    return value_at(time, hold, opened + settle) - value_at(time, vbg, opened - lead)


def refresh_error(time, hold, vbg, s2, threshold, after, settle=0.5e-3, lead=1e-6):
    """Signed error of the first refresh after time after (see error_at_opening). For a normal
    refresh this is its pedestal and sampling error."""
    opens = [when for when in falling_edges(time, s2, threshold) if when > after]
    if not opens:
        raise MeasureError("S2 never opens after the given time")
    return error_at_opening(time, hold, vbg, opens[0], settle, lead)


def shift_parts(time, hold, vbg, s2, bgen, threshold, change, baseline=0.0, settle=0.5e-3,
                lead=1e-6, quiet=5e-3):
    """Each part of the move of HOLD caused by a mode change at time change, as (part, move,
    time where it is taken).

    Three parts are judged. A disturbed hold, when the change falls in a hold (S2 open and
    BG_EN low): HOLD from the change until the next refresh starts (BG_EN rises). A corrupted
    refresh: each refresh whose S2 opens after the change, its error (HOLD settle after S2 opens
    against VBG just before) less baseline, the error of a normal refresh at the same corner. A
    lasting shift afterwards: HOLD at the end of the run against HOLD settle after the last S2
    opening; the run must end at least quiet after the last BG_EN falling edge. The transients
    that every refresh puts on HOLD while it runs belong to the refresh, not to the mode change,
    and are left out."""
    value_at(time, hold, change)
    opens = [when for when in falling_edges(time, s2, threshold) if when > change]
    if not opens:
        raise MeasureError("S2 never opens after the mode change")
    ends = falling_edges(time, bgen, threshold)
    if len(ends) and time[-1] < ends[-1] + quiet:
        raise MeasureError(f"the run ends {(time[-1] - ends[-1]) * 1e3:.3g} ms after BG_EN falls, "
                           f"under {quiet * 1e3:.3g} ms")
    parts = []
    at = np.searchsorted(time, change)
    if s2[at] < threshold and bgen[at] < threshold:
        starts = [when for when in rising_edges(time, bgen, threshold) if when > change]
        stop = starts[0] - lead if starts else time[-1]
        window = np.nonzero((time >= change) & (time < stop))[0]
        moves = np.abs(hold[window] - value_at(time, hold, change))
        worst = int(np.argmax(moves))
        parts.append(("disturbed hold", float(moves[worst]), float(time[window[worst]])))
    for opened in opens:
        error = error_at_opening(time, hold, vbg, opened, settle, lead) - baseline
        parts.append(("refresh, S2 opens", float(abs(error)), float(opened)))
    held = value_at(time, hold, opens[-1] + settle)
    parts.append(("end of run", float(abs(hold[-1] - held)), float(time[-1])))
    return parts


def hold_shift(time, hold, vbg, s2, bgen, threshold, change, **options):
    """Largest move of HOLD caused by a mode change at time change (see shift_parts)."""
    return max(move for _, move, _ in shift_parts(time, hold, vbg, s2, bgen, threshold, change,
                                                   **options))


def _area(time, value, when):
    """Integral of value from the first sample to each time in when, the waveform taken as
    linear between samples, as ngspice interpolates it."""
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    k = np.clip(np.searchsorted(time, when, side="right") - 1, 0, len(time) - 2)
    span = time[k + 1] - time[k]
    slope = np.divide(value[k + 1] - value[k], span, out=np.zeros_like(span), where=span > 0)
    into = when - time[k]
    return cumulative[k] + into * (value[k] + slope * into / 2)


def trailing_mean(time, value, window):
    """Mean of value over the window before each moment where that mean can bend: every sample
    and every sample plus window, from window after the first sample to the last. A spike that
    lies between two output points still counts with its whole area."""
    if not window > 0 or len(time) < 2 or time[-1] - time[0] < window:
        raise MeasureError("the waveform is shorter than the averaging window")
    when = np.unique(np.concatenate((time, time + window)))
    when = when[(when >= time[0] + window) & (when <= time[-1])]
    return when, (_area(time, value, when) - _area(time, value, when - window)) / window


def held_deviation(time, hold, level, start, stop, window=1e-6):
    """Signed worst deviation of HOLD from level between start and stop, as a stage that
    averages over window sees it. Spikes much shorter than window are left out."""
    value_at(time, hold, start - window)
    value_at(time, hold, stop)
    when, mean = trailing_mean(time, hold, window)
    inside = (when >= start) & (when <= stop)
    if not np.any(inside):
        raise MeasureError("no averaged sample lies in the hold window")
    deviation = mean[inside] - level
    return float(deviation[np.argmax(np.abs(deviation))])


def held_level(time, hold, level, at, window=1e-6):
    """Deviation of HOLD from level at time at, averaged over the window before it."""
    return mean_between(time, hold, at - window, at) - level


def spike(time, hold, level, start, stop):
    """Signed worst deviation of HOLD from level between start and stop, unfiltered."""
    value_at(time, hold, start)
    value_at(time, hold, stop)
    inside = (time >= start) & (time <= stop)
    deviation = hold[inside] - level
    return float(deviation[np.argmax(np.abs(deviation))])
