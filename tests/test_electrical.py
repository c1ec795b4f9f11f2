"""The datasheet's electrical table from known sign-off logs."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import electrical  # noqa: E402


def report(folder, logs):
    """A sign-off folder whose runs print logs {(bench, where): text}."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text("{}")
    for (bench, where), text in logs.items():
        run = folder / "spec" / bench / where
        run.mkdir(parents=True)
        (run / "run.log").write_text(text)
        (run / "cells.spice").write_text("* The cells\n* lithe_hold, extracted by Magic\n")
    return electrical.Runs(folder)


def test_least_typical_and_greatest_in_any_order(tmp_path):
    runs = report(tmp_path, {("tc", "tt"): "tc_ppm = 7.0\n", ("tc", "slow_cold"): "tc_ppm = 9.5\n",
                             ("tc", "fast_hot"): "tc_ppm = 4.4\n"})
    assert electrical.spread(runs, "tc", "tc_ppm") == ["4.4", "7.0", "9.5"]
    assert runs.netlists("tc", "tt") == "lithe_hold extracted, other blocks schematic"


def test_samples_give_least_and_greatest(tmp_path):
    runs = report(tmp_path, {("droop", f"tt_temp_70_sample_{k}"): f"droop_uv = {value}\n"
                             for k, value in ((1, 3.5), (2, 2.5), (3, 3.9))})
    values, count = electrical.sampled(runs, "droop", "droop_uv", "tt_temp_70")
    assert (values, count) == (["2.5", "", "3.9"], 3)


def test_a_figure_printed_twice_or_not_at_all_fails(tmp_path):
    runs = report(tmp_path, {("pm", "tt"): "pm_deg = 60\npm_deg = 61\n"})
    with pytest.raises(electrical.DocError, match="2 times"):
        runs.figure("pm", "tt", "pm_deg")
    with pytest.raises(electrical.DocError, match="0 times"):
        runs.figure("pm", "tt", "gain_db")


def test_a_garbled_figure_or_a_missing_run_fails(tmp_path):
    runs = report(tmp_path, {("pm", "tt"): "pm_deg = sixty\n"})
    with pytest.raises(electrical.DocError, match="not a number"):
        runs.figure("pm", "tt", "pm_deg")
    with pytest.raises(electrical.DocError, match="missing"):
        runs.figure("pm", "slow_cold", "pm_deg")


def test_a_folder_without_a_report_fails(tmp_path):
    with pytest.raises(electrical.DocError, match="report.json"):
        electrical.Runs(tmp_path)
