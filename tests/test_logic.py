"""The logic bench's reading of its Icarus logs."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic  # noqa: E402
from logic import BENCH_SUMMARY, RESET_SUMMARY, LogicError  # noqa: E402

CLEAN = """seeds 1 to 8, 20000 random cycles after the sweep of each, 322000 cycles in all
coverage: 226 of 226 bins hit
bench: 0 failed of 18200000 checks
tests/rtl/lithe_seq_bench.sv:611: $finish called at 322000000000000 (1ps)
"""

FAILED = """FAIL seed 1 at 38.500 ms, cycle 1, word 01, TM 01, after TM 00 to 01 aimed at cycle 0: S1 closes only after G has been open for half a cycle
FAIL coverage: EN falling in cycle 2 never happened
seeds 1 to 8, 20000 random cycles after the sweep of each, 322000 cycles in all
coverage: 225 of 226 bins hit
bench: 17 failed of 18199000 checks
FATAL: tests/rtl/lithe_seq_bench.sv:611: checks failed
"""

RESET = """CLK running: 8424 samples, CLK stopped low: 8262, CLK stopped high: 8262, on OSC: 8402
reset: 3 unknown lines in 33350 samples of 28
"""


def test_a_clean_bench_log():
    assert logic.counts(CLEAN, BENCH_SUMMARY, 0, "bench") == (0, 18200000)


def test_a_bench_log_with_failures():
    assert logic.counts(FAILED, BENCH_SUMMARY, 1, "bench") == (17, 18199000)


def test_a_reset_log():
    assert logic.counts(RESET, RESET_SUMMARY, 1, "reset", 28) == (3, 33350)


def test_the_two_summaries_are_not_confused():
    with pytest.raises(LogicError):
        logic.counts(RESET, BENCH_SUMMARY, 1, "bench")
    with pytest.raises(LogicError):
        logic.counts(CLEAN, RESET_SUMMARY, 0, "reset", 28)


@pytest.mark.parametrize("log", [
    "",
    "FAIL seed 1 at 38.500 ms: S1 is 1, model 0\n",
    CLEAN.replace("bench: 0 failed", "bench: none failed"),
    CLEAN.replace("18200000 checks", "18200000 chec"),
    CLEAN.replace("bench: 0", "bench: -1"),
    CLEAN + CLEAN,
])
def test_a_garbled_or_cut_log_fails(log):
    with pytest.raises(LogicError):
        logic.counts(log, BENCH_SUMMARY, 0, "bench")


def test_a_run_that_checked_nothing_fails():
    with pytest.raises(LogicError):
        logic.counts(CLEAN.replace("of 18200000", "of 0"), BENCH_SUMMARY, 0, "bench")


def test_more_failures_than_checks_fails():
    with pytest.raises(LogicError):
        logic.counts(FAILED.replace("of 18199000", "of 16"), BENCH_SUMMARY, 1, "bench")
    with pytest.raises(LogicError):
        logic.counts(RESET.replace("in 33350", "in 0"), RESET_SUMMARY, 1, "reset", 28)


@pytest.mark.parametrize("log, status", [(CLEAN, 1), (CLEAN, 139), (FAILED, 0), (FAILED, 2)])
def test_an_exit_status_against_the_counts_fails(log, status):
    with pytest.raises(LogicError):
        logic.counts(log, BENCH_SUMMARY, status, "bench")


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(LogicError):
        logic.read_counts(tmp_path / "bench.log", BENCH_SUMMARY, 0, "bench")


def test_a_log_on_disk(tmp_path):
    path = tmp_path / "bench.log"
    path.write_text(FAILED)
    assert logic.read_counts(path, BENCH_SUMMARY, 1, "bench") == (17, 18199000)


def test_a_compile_that_fails_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "BUILD", tmp_path)
    with pytest.raises(LogicError):
        logic.run("missing", ["tests/rtl/no_such_file.sv"])
    assert not (tmp_path / "missing.vvp").exists()


def test_the_echo_leaves_out_the_fatal_report(tmp_path, capsys):
    path = tmp_path / "bench.log"
    path.write_text(FAILED + "       Time: 327193500000000  Scope: lithe_seq_bench.$unm_blk_43\n"
                    "coverage: one more line\n")
    logic.echo(path)
    shown = capsys.readouterr().out
    assert "FATAL" not in shown and "Time:" not in shown
    assert "bench: 17 failed of 18199000 checks" in shown and "coverage: one more line" in shown


def test_a_reset_summary_of_another_width_fails():
    with pytest.raises(LogicError):
        logic.counts(RESET.replace("of 28", "of 26"), RESET_SUMMARY, 1, "reset", 28)
