"""Known-answer tests of the trim-reach table."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sweeps import trim_reach  # noqa: E402


def write_run(folder, corner, sample, code0, code32, code63):
    run = folder / "spec" / "tc" / f"{corner}_sample_{sample}"
    run.mkdir(parents=True)
    (run / "run.log").write_text(f"vout_code0_v = {code0}\nvout_code32_v = {code32}\n"
                                 f"vout_code63_v = {code63}\ntc_ppm = 5\n")


def alternating(folder, corner="tt", span=0.08):
    for sample in range(1, 31):
        middle = 1.19 if sample % 2 else 1.21
        write_run(folder, corner, sample, middle - span, middle, middle + span)


def test_sigma_and_reach_of_a_known_spread(tmp_path):
    alternating(tmp_path)
    found = trim_reach.reach(trim_reach.read_samples(tmp_path, "tt"))
    sigma = 0.01 * math.sqrt(30 / 29)
    assert found["mean"] == pytest.approx(1.2)
    assert found["sigma"] == pytest.approx(sigma)
    assert found["up"] == pytest.approx(0.08 / sigma)
    assert found["down"] == pytest.approx(0.08 / sigma)
    low, high = found["interval"]
    assert low == pytest.approx(sigma * 0.7964, rel=1e-3)
    assert high == pytest.approx(sigma * 1.3443, rel=1e-3)


def test_an_offset_mean_shortens_one_side_only(tmp_path):
    for sample in range(1, 31):
        middle = 1.185 if sample % 2 else 1.205
        write_run(tmp_path, "tt", sample, middle - 0.08, middle, middle + 0.05)
    found = trim_reach.reach(trim_reach.read_samples(tmp_path, "tt"))
    sigma = 0.01 * math.sqrt(30 / 29)
    assert found["up"] == pytest.approx(0.045 / sigma)
    assert found["down"] == pytest.approx(0.085 / sigma)


def test_a_missing_figure_fails(tmp_path):
    alternating(tmp_path)
    log = tmp_path / "spec/tc/tt_sample_7/run.log"
    log.write_text(log.read_text().replace("vout_code63_v", "vout_code62_v"))
    with pytest.raises(trim_reach.ReachError, match="vout_code63_v"):
        trim_reach.read_samples(tmp_path, "tt")


def test_a_corner_with_no_samples_fails(tmp_path):
    alternating(tmp_path)
    with pytest.raises(trim_reach.ReachError, match="fast_hot"):
        trim_reach.read_samples(tmp_path, "fast_hot")


def hundred(folder, spread):
    for sample in range(1, 101):
        middle = 1.2 - spread if sample % 2 else 1.2 + spread
        write_run(folder, "tt", sample, middle - 0.08, middle, middle + 0.08)


def test_two_equal_spreads_do_not_differ(tmp_path):
    hundred(tmp_path / "a", 0.010)
    hundred(tmp_path / "b", 0.011)
    found, ratio, (low, high) = trim_reach.spread(tmp_path / "a", tmp_path / "b")
    assert found[0][2] == pytest.approx(0.010 * math.sqrt(100 / 99))
    assert found[0][3][0] == pytest.approx(found[0][2] * math.sqrt(99 / 128.422))
    assert ratio == pytest.approx((10 / 11) ** 2)
    assert low < ratio < high


@pytest.mark.parametrize("first, second", [(0.010, 0.013), (0.013, 0.010)])
def test_spreads_a_third_apart_differ_in_either_order(tmp_path, first, second):
    hundred(tmp_path / "a", first)
    hundred(tmp_path / "b", second)
    _, ratio, (low, high) = trim_reach.spread(tmp_path / "a", tmp_path / "b")
    assert not low <= ratio <= high


def test_a_spread_of_other_sample_counts_fails(tmp_path):
    hundred(tmp_path / "a", 0.01)
    alternating(tmp_path / "b")
    with pytest.raises(trim_reach.ReachError, match="100 and 100"):
        trim_reach.spread(tmp_path / "a", tmp_path / "b")
