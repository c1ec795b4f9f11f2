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
