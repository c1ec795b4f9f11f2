"""Known-answer tests of the production droop screen."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from screen import rule  # noqa: E402
from screen.__main__ import main  # noqa: E402

CASES = ROOT / "tests/cases/screen"


def verdicts(start, end):
    return {verdict.part: verdict for verdict in rule.screen(CASES / start, CASES / end)}


def test_a_droop_with_a_known_answer():
    found = verdicts("start.csv", "end.csv")
    # 0.5 mV over 224 ms is 71.4 uV over 32 ms, plus the 50 uV pedestal allowance
    assert found["A1"].droop_uv == pytest.approx(121.43, abs=0.01)
    assert found["A1"].passed
    assert found["A2"].droop_uv == pytest.approx(621.43, abs=0.01)
    assert not found["A2"].passed
    assert found["A3"].droop_uv == pytest.approx(50.0)


def test_a_cold_reading_is_scaled_to_70_c():
    found = verdicts("start_cold.csv", "end_cold.csv")
    assert found["C1"].droop_uv == pytest.approx(100 * 32 / 224 * 19.7 + 50, abs=0.01)


def test_readings_swapped_in_order_fail():
    with pytest.raises(rule.ScreenError, match="swapped"):
        rule.screen(CASES / "end.csv", CASES / "start.csv")


def test_a_missing_file_fails_with_no_verdict(capsys):
    assert main([str(CASES / "start.csv"), str(CASES / "absent.csv")]) == 2
    output = capsys.readouterr()
    assert "cannot read" in output.err and "no verdict" in output.err
    assert "pass" not in output.out and "FAIL" not in output.out


def test_a_garbled_file_fails_with_no_verdict(capsys):
    assert main([str(CASES / "garbled.csv"), str(CASES / "end.csv")]) == 2
    output = capsys.readouterr()
    assert "line 3" in output.err
    assert output.out == ""


def test_the_exit_status_follows_the_verdicts(capsys):
    assert main([str(CASES / "start_cold.csv"), str(CASES / "end_cold.csv")]) == 0
    assert main([str(CASES / "start.csv"), str(CASES / "end.csv")]) == 1
    assert "2 passed, 1 failed" in capsys.readouterr().out


def test_a_reading_at_another_temperature_fails():
    first = rule.Reading("B1", 50.0, 8.0, 1.2)
    second = rule.Reading("B1", 50.0, 232.0, 1.2)
    with pytest.raises(rule.ScreenError, match="neither"):
        rule.judge(first, second)


def test_a_hold_that_rises_counts_by_its_size():
    found = verdicts("start_rising.csv", "end_rising.csv")
    # 3.5 mV up over 224 ms is 500 uV over 32 ms, plus the allowance
    assert found["R1"].droop_uv == pytest.approx(550.0, abs=0.01)
    assert not found["R1"].passed


def test_the_measured_gap_scales_the_droop():
    found = verdicts("start_gap.csv", "end_gap.csv")
    # 3.145 mV over the measured 223 ms; the nominal 224 ms would give 499.29 uV and a pass
    assert found["G1"].droop_uv == pytest.approx(3145 * 32 / 223 + 50, abs=0.01)
    assert found["G1"].droop_uv == pytest.approx(501.30, abs=0.01)
    assert not found["G1"].passed


@pytest.mark.parametrize("start, end, column", [
    ("start_nan_temperature.csv", "end.csv", "temperature_c"),
    ("start_nan_time.csv", "end.csv", "time_ms"),
    ("start_nan_atest.csv", "end.csv", "atest_v"),
    ("start_inf_atest.csv", "end.csv", "atest_v"),
    ("start_mv.csv", "end_mv.csv", "atest_v"),
    ("start_kv.csv", "end_kv.csv", "atest_v"),
])
def test_a_bad_reading_gives_no_verdict(capsys, start, end, column):
    assert main([str(CASES / start), str(CASES / end)]) == 2
    output = capsys.readouterr()
    assert "no verdict" in output.err and column in output.err
    assert output.out == ""


@pytest.mark.parametrize("first_ms, second_ms", [(float("nan"), 232.0), (8.0, float("nan"))])
def test_a_time_of_nan_fails_the_time_checks(first_ms, second_ms):
    first = rule.Reading("B1", 70.0, first_ms, 1.2)
    second = rule.Reading("B1", 70.0, second_ms, 1.2)
    with pytest.raises(rule.ScreenError):
        rule.judge(first, second)


def test_a_longer_hold_scales_the_leakage_and_not_the_allowance(capsys):
    # A1 falls 0.5 mV in 224 ms: 589.3 uV over the 264 ms hold on CLK, plus 50 uV
    found = {verdict.part: verdict for verdict in
             rule.screen(CASES / "start.csv", CASES / "end.csv", hold_ms=264.0)}
    assert found["A1"].droop_uv == pytest.approx(500 * 264 / 224 + 50, abs=0.01)
    assert not found["A1"].passed
    assert found["A3"].droop_uv == pytest.approx(50.0)
    assert main(["--hold", "264", str(CASES / "start.csv"), str(CASES / "end.csv")]) == 1
    assert "over 264 ms" in capsys.readouterr().out


@pytest.mark.parametrize("arguments", [["--hold"], ["--hold", "long"], ["--hold", "0"],
                                       ["--hold", "nan"], ["--hold", "-32"]])
def test_a_hold_that_is_missing_or_not_a_positive_number_gives_no_verdict(capsys, arguments):
    assert main(arguments + [str(CASES / "start.csv"), str(CASES / "end.csv")]) == 2
    assert "pass" not in capsys.readouterr().out
