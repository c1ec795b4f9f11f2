"""Known-answer tests of the droop bench's held figures (benches/held.py)."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import held  # noqa: E402
from test_measure import held_wave  # noqa: E402

LOG = "hold_opens_s = 3.000000e-03\nhold_time_s = 3.200000e-02\n"


def write_run(folder, spike_height, lasting, end, log=LOG):
    time, hold = held_wave(spike_height, lasting, end)
    for file in held.RUNS.values():
        np.savetxt(folder / file, np.column_stack((time, hold)))
    (folder / "run.log").write_text(log)


def run_held(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches/held.py")], capture_output=True,
                          text=True, env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


def printed(output):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.splitlines() if " = " in line)}


def test_droop_pedestal_and_spike_apart(tmp_path):
    write_run(tmp_path, 25.3e-6, -6.4e-6, -7.9e-6)
    result = run_held(tmp_path)
    assert result.returncode == 0, result.stderr
    found = printed(result.stdout)
    assert found["droop_uv"] == pytest.approx(7.9, abs=0.05)
    assert found["held_end_uv"] == pytest.approx(-7.9, abs=0.01)
    assert found["pedestal_uv"] == pytest.approx(6.4 + 1.5 * 2 / 32, abs=0.05)
    assert found["spike_uv"] == pytest.approx(25.3)
    assert found["droop_trap_shift_uv"] == pytest.approx(0.0)


def test_a_log_without_the_hold_window_fails(tmp_path):
    write_run(tmp_path, 0.0, 0.0, -8e-6, log="hold_time_s = 3.2e-02\n")
    result = run_held(tmp_path)
    assert result.returncode != 0 and "hold_opens_s" in result.stderr


def test_a_missing_or_garbled_waveform_fails(tmp_path):
    write_run(tmp_path, 0.0, 0.0, -8e-6)
    (tmp_path / held.RUNS["trap"]).write_text("0.0 1.0\n1e-3 garbled\n")
    assert run_held(tmp_path).returncode != 0
    (tmp_path / held.RUNS["trap"]).unlink()
    assert run_held(tmp_path).returncode != 0


def ramp_runs(folder, slope, stop):
    """HOLD flat at 0 V until S2 opens at 3 ms, then falling at slope V/s, in all three runs."""
    time = np.linspace(0.0, stop, 20001)
    hold = np.where(time > 3e-3, -slope * (time - 3e-3), 0.0)
    for file in held.RUNS.values():
        np.savetxt(folder / file, np.column_stack((time, hold)))


def test_each_hold_of_the_long_bench_is_judged_over_its_own_window(tmp_path, capsys):
    ramp_runs(tmp_path, 25e-6, 0.3552)
    held.report(tmp_path, 3e-3, [("", 0.264), ("_timer", 0.352)])
    found = printed(capsys.readouterr().out)
    assert found["droop_uv"] == pytest.approx(25 * 0.264, rel=1e-3)
    assert found["droop_timer_uv"] == pytest.approx(25 * 0.352, rel=1e-3)
    assert found["held_end_timer_uv"] == pytest.approx(-25 * 0.352, rel=1e-3)
    assert "pedestal_timer_uv" not in found and "spike_timer_uv" not in found


def test_a_run_that_ends_before_the_hold_fails(tmp_path):
    ramp_runs(tmp_path, 25e-6, 0.3)
    with pytest.raises(held.measure.MeasureError, match="before the hold's end"):
        held.report(tmp_path, 3e-3, [("", 0.264), ("_timer", 0.352)])
