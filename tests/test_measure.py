"""Known-answer tests of the bench measures."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from lithe import measure  # noqa: E402

STEP = 1e-5


def timeline(stop):
    return np.arange(0.0, stop + STEP / 2, STEP)


def held_output(time, refreshes, levels, start=1.2):
    """VOUT that jumps to levels[k] at refreshes[k] + 2 ms and holds."""
    vout = np.full_like(time, start)
    for when, level in zip(refreshes, levels):
        vout[time >= when + 2e-3] = level
    return vout


def test_edges_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 0.0, 2.0, 2.0, 0.0])
    assert measure.rising_edges(time, value, 1.0) == pytest.approx([1.5])
    assert measure.falling_edges(time, value, 1.0) == pytest.approx([3.5])


def test_mean_of_two_levels():
    time = timeline(0.04)
    current = np.where(time < 0.01, 10e-6, 2e-6)
    assert measure.mean_between(time, current, 0.0, 0.04) == pytest.approx(4e-6, rel=1e-3)
    # a window that starts late sees the low level only, not half of it
    assert measure.mean_between(time, current, 0.02, 0.04) == pytest.approx(2e-6, rel=1e-6)


@pytest.mark.parametrize("levels, expected", [((1.2010, 1.2030), 2.0e-3), ((1.2030, 1.2040), 3.0e-3)])
def test_step_takes_the_larger_refresh_in_either_order(levels, expected):
    time = timeline(0.075)
    refreshes = [0.035, 0.068]
    vout = held_output(time, refreshes, levels)
    step = measure.refresh_step(time, vout, refreshes, 5e-3)
    assert step == pytest.approx(expected, abs=1e-9)


def test_step_sees_a_downward_step():
    time = timeline(0.075)
    vout = held_output(time, [0.035, 0.068], [1.1985, 1.1985])
    assert measure.refresh_step(time, vout, [0.035, 0.068], 5e-3) == pytest.approx(1.5e-3, abs=1e-9)


def test_step_window_past_the_run_fails():
    time = timeline(0.070)
    vout = held_output(time, [0.035, 0.068], [1.2, 1.2])
    with pytest.raises(measure.MeasureError):
        measure.refresh_step(time, vout, [0.035, 0.068], 5e-3)


def test_error_takes_both_signs():
    time = timeline(0.01)
    vout = np.full_like(time, 1.2)
    vout[(time > 0.004) & (time < 0.005)] = 1.1960
    vout[(time > 0.006) & (time < 0.007)] = 1.2025
    assert measure.output_error(time, vout, 0.001, 1.2) == pytest.approx(4.0e-3, abs=1e-9)
    # before start the output is ignored
    vout[time < 0.0005] = 0.0
    assert measure.output_error(time, vout, 0.001, 1.2) == pytest.approx(4.0e-3, abs=1e-9)


def start_up(time, enable, rise, first_hold, after_refresh, refresh):
    """VOUT ramps from enable to first_hold, then the refresh moves it to after_refresh."""
    vout = np.clip((time - enable) / rise, 0.0, 1.0) * first_hold
    vout[time >= refresh + 2e-3] = after_refresh
    return vout


def test_settle_of_a_correct_first_hold_is_the_ramp():
    time = timeline(0.045)
    vout = start_up(time, 0.002, 0.003, 1.2, 1.2, 0.037)
    settle = measure.settle_time(time, vout, 0.002, 0.037, 0.042, 1e-3)
    assert settle == pytest.approx(0.003 * (1 - 1e-3 / 1.2), abs=2 * STEP)


def test_settle_passes_a_first_hold_half_a_millivolt_off():
    time = timeline(0.045)
    vout = start_up(time, 0.002, 0.003, 1.2005, 1.2, 0.037)
    assert measure.settle_time(time, vout, 0.002, 0.037, 0.042, 1e-3) < 0.005


def test_settle_misses_a_first_hold_one_and_a_half_millivolt_off():
    time = timeline(0.045)
    vout = start_up(time, 0.002, 0.003, 1.1985, 1.2, 0.037)
    assert measure.settle_time(time, vout, 0.002, 0.037, 0.042, 1e-3) > 0.030


def test_settle_rejects_times_out_of_order():
    time = timeline(0.045)
    vout = np.full_like(time, 1.2)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, vout, 0.002, 0.042, 0.037, 1e-3)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.dat", ["vout"])


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text("0 1.2\n1e-5 not-a-number\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["vout"])


def test_waveform_with_a_missing_column_fails(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text("0 1.2\n1e-5 1.2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["vout", "ivdd"])


def test_waveform_columns_are_named(tmp_path):
    path = tmp_path / "good.dat"
    path.write_text("0 1.2 -3e-6\n1e-5 1.21 -4e-6\n")
    wave = measure.read_wrdata(path, ["vout", "ivdd"])
    assert wave["ivdd"][1] == pytest.approx(-4e-6)
    assert wave["vout"][0] == pytest.approx(1.2)


def switch(time, closes, opens, high=3.0):
    """A control line that is high from each close to its open."""
    line = np.zeros_like(time)
    for close, open_ in zip(closes, opens):
        line[(time >= close) & (time < open_)] = high
    return line


def refresh_case(hold_error=0.0, hold_step=0.0, first_error=0.0, spike=0.0, late_step=0.0,
                 sample_dip=0.0, stop=0.048):
    """A mode change at 32 ms, then two refreshes: BG_EN high 34.5 to 38.5 ms and 38.6 to
    42.5 ms, S2 closed 36.5 to 37.5 ms and 40.5 to 41.5 ms. first_error and hold_error are left
    on HOLD after the first and the second refresh; hold_step moves HOLD at 33 ms, in the hold
    before them; spike is a transient on HOLD from 34.6 to 35.5 ms, after BG_EN rises;
    sample_dip is a transient on HOLD from 36.5 to 36.51 ms, as the first refresh's S2 closes;
    late_step moves HOLD at 44 ms, after the last refresh."""
    time = timeline(stop)
    vbg = np.full_like(time, 1.2)
    s2 = switch(time, [0.0365, 0.0405], [0.0375, 0.0415])
    bgen = switch(time, [0.0345, 0.0386], [0.0385, 0.0425])
    hold = np.full_like(time, 1.2)
    hold[time >= 0.033] += hold_step
    hold[(time >= 0.0346) & (time < 0.0355)] += spike
    hold[time >= 0.0365] = 1.2
    hold[(time >= 0.0365) & (time < 0.03651)] -= sample_dip
    hold[time >= 0.0375] = 1.2 + first_error
    hold[time >= 0.0405] = 1.2
    hold[time >= 0.0415] = 1.2 + hold_error
    hold[time >= 0.044] += late_step
    return time, hold, vbg, s2, bgen


def shift(case, change=0.032, baseline=0.0):
    time, hold, vbg, s2, bgen = case
    return measure.hold_shift(time, hold, vbg, s2, bgen, 1.5, change, baseline=baseline)


def test_hold_shift_of_a_clean_entry_is_zero():
    assert shift(refresh_case()) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("error", [2.5e-3, -2.5e-3])
def test_hold_shift_sees_a_corrupted_refresh_of_either_sign(error):
    assert shift(refresh_case(hold_error=error)) == pytest.approx(2.5e-3, rel=1e-6)


def test_hold_shift_sees_a_disturbed_hold_before_the_refresh():
    assert shift(refresh_case(hold_step=-0.1)) == pytest.approx(0.1, rel=1e-6)


def test_hold_shift_takes_the_larger_of_hold_and_refresh_in_either_order():
    assert shift(refresh_case(hold_error=3e-4, hold_step=2e-4)) == pytest.approx(3e-4, rel=1e-6)
    assert shift(refresh_case(hold_error=2e-4, hold_step=3e-4)) == pytest.approx(3e-4, rel=1e-6)


def test_hold_shift_leaves_out_the_refresh_transient():
    assert shift(refresh_case(spike=1e-4)) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("step", [2e-4, -2e-4])
def test_hold_shift_sees_a_lasting_shift_after_the_last_refresh(step):
    assert shift(refresh_case(late_step=step)) == pytest.approx(2e-4, rel=1e-6)


@pytest.mark.parametrize("change", [0.035, 0.036])
def test_hold_shift_of_a_change_inside_a_refresh_leaves_out_its_sample(change):
    # BG_EN high and S2 still open at the change: the refresh's own sample is no disturbed hold
    case = refresh_case(spike=1e-4, sample_dip=6.7e-3)
    assert shift(case, change=change) == pytest.approx(0.0, abs=1e-12)


def test_hold_shift_of_a_change_with_s2_closed_judges_the_refreshes_alone():
    assert shift(refresh_case(sample_dip=6.7e-3), change=0.037) == pytest.approx(0.0, abs=1e-12)
    assert shift(refresh_case(hold_error=3e-4), change=0.037) == pytest.approx(3e-4, rel=1e-6)


def test_shift_parts_name_each_part_and_its_time():
    time, hold, vbg, s2, bgen = refresh_case(hold_step=-2e-4, hold_error=3e-4)
    parts = measure.shift_parts(time, hold, vbg, s2, bgen, 1.5, 0.032)
    assert [part for part, _, _ in parts] == ["disturbed hold", "refresh, S2 opens",
                                              "refresh, S2 opens", "end of run"]
    assert parts[0][1] == pytest.approx(2e-4, rel=1e-6)
    assert parts[0][2] == pytest.approx(0.033, abs=1e-4)
    assert parts[1][1] == pytest.approx(0.0, abs=1e-12)
    assert parts[2][1] == pytest.approx(3e-4, rel=1e-6)
    assert parts[2][2] == pytest.approx(0.0415, abs=1e-4)
    assert parts[3][2] == pytest.approx(time[-1])


def test_hold_shift_of_a_run_that_ends_too_soon_fails():
    with pytest.raises(measure.MeasureError):
        shift(refresh_case(stop=0.046))


def test_hold_shift_without_a_refresh_fails():
    time = timeline(0.044)
    flat = np.full_like(time, 1.2)
    zero = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        measure.hold_shift(time, flat, flat, zero, zero, 1.5, 0.032)


def test_refresh_error_is_signed_hold_less_vbg():
    time, hold, vbg, s2, _ = refresh_case(hold_error=-7e-5)
    assert measure.refresh_error(time, hold, vbg, s2, 1.5, 0.039) == pytest.approx(-7e-5, rel=1e-6)
    assert measure.refresh_error(time, hold, vbg, s2, 1.5, 0.030) == pytest.approx(0.0, abs=1e-12)


def test_refresh_error_without_a_refresh_fails():
    time, hold, vbg, s2, _ = refresh_case()
    with pytest.raises(measure.MeasureError):
        measure.refresh_error(time, hold, vbg, s2, 1.5, 0.042)


def test_hold_shift_takes_away_the_normal_refresh_error():
    assert shift(refresh_case(hold_error=9e-5, first_error=9e-5), baseline=9e-5) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("error, baseline, expected", [(9e-5, -9e-5, 1.8e-4), (-9e-5, 9e-5, 1.8e-4),
                                                    (3e-4, 1e-4, 2e-4), (1e-4, 3e-4, 2e-4)])
def test_hold_shift_against_a_baseline_of_either_sign_and_order(error, baseline, expected):
    case = refresh_case(hold_error=error, first_error=baseline)
    assert shift(case, baseline=baseline) == pytest.approx(expected, rel=1e-6)


def held_wave(spike_height, lasting, end, spike_width=5e-9, opens=3e-3, stop=35.2e-3):
    """HOLD at 0 before S2 opens at opens, a triangular spike of spike_height and spike_width
    just after, then lasting, drifting linearly to end at opens + 32 ms."""
    edge = opens + 50e-9
    time = np.concatenate((np.linspace(0, opens, 301),
                           [edge, edge + spike_width / 2, edge + spike_width],
                           np.linspace(edge + 2 * spike_width, stop, 3201)))
    finish = opens + 32e-3
    hold = np.where(time < edge, 0.0,
                    lasting + (end - lasting) * np.clip((time - edge) / (finish - edge), 0, 1))
    hold[301:304] = [0.0, spike_height, lasting]
    return time, hold


@pytest.mark.parametrize("spike_height, lasting, end", [(25.3e-6, -6.4e-6, -7.9e-6),
                                                        (-25.3e-6, 6.4e-6, 7.9e-6)])
def test_held_deviation_leaves_the_spike_out_in_either_sign(spike_height, lasting, end):
    time, hold = held_wave(spike_height, lasting, end)
    droop = measure.held_deviation(time, hold, 0.0, 3e-3, 35e-3)
    assert droop == pytest.approx(end, abs=0.05e-6)
    assert measure.spike(time, hold, 0.0, 3e-3, 35e-3) == pytest.approx(spike_height)
    assert measure.held_level(time, hold, 0.0, 35e-3) == pytest.approx(end, abs=0.01e-6)


def test_held_deviation_takes_the_worst_end_in_either_order():
    time, hold = held_wave(0.0, -9e-6, 2e-6)
    assert measure.held_deviation(time, hold, 0.0, 3e-3, 35e-3) == pytest.approx(-9e-6, abs=0.05e-6)
    time, hold = held_wave(0.0, 2e-6, -9e-6)
    assert measure.held_deviation(time, hold, 0.0, 3e-3, 35e-3) == pytest.approx(-9e-6, abs=0.05e-6)


def test_a_spike_longer_than_the_window_counts():
    time, hold = held_wave(25e-6, 0.0, 0.0, spike_width=20e-6)
    assert measure.held_deviation(time, hold, 0.0, 3e-3, 35e-3) == pytest.approx(25e-6, rel=0.1)


def test_a_spike_between_output_points_counts_with_its_area():
    # 1 us at 20 uV on the averaging window is 20 uV; a 0.1 us one is 2 uV, not 0 or 20
    time, hold = held_wave(40e-6, 0.0, 0.0, spike_width=0.1e-6)
    assert measure.held_deviation(time, hold, 0.0, 3e-3, 35e-3) == pytest.approx(2e-6, rel=0.02)


def test_a_factor_of_two_in_the_drift_is_caught():
    time, hold = held_wave(0.0, 0.0, -16e-6)
    assert measure.held_deviation(time, hold, 0.0, 3e-3, 35e-3) == pytest.approx(-16e-6, abs=0.05e-6)


def test_held_window_past_the_run_fails():
    time, hold = held_wave(0.0, 0.0, -8e-6, stop=30e-3)
    with pytest.raises(measure.MeasureError):
        measure.held_deviation(time, hold, 0.0, 3e-3, 35e-3)
    with pytest.raises(measure.MeasureError):
        measure.held_level(time, hold, 0.0, 35e-3)


def test_trailing_mean_of_a_short_wave_fails():
    with pytest.raises(measure.MeasureError):
        measure.trailing_mean(np.array([0.0, 0.5e-6]), np.array([0.0, 1.0]), 1e-6)
