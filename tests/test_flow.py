"""Known-answer tests of the flow bench's report reading."""
import importlib.util
import json
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "flow.py"
spec = importlib.util.spec_from_file_location("flow_bench", BENCH)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

# Head of a corner report as OpenSTA writes it
TIMING = """\
worst slack max {setup}
worst slack min {hold}
Startpoint: reset_sync[1]$_DFF_PN0_
            (rising edge-triggered flip-flop clocked by CLK)
Endpoint: starting$_DFF_PN1_ (removal check against rising-edge clock CLK)
Path Group: asynchronous
Path Type: min
                                 0.1332   data required time
-------------------------------------------------------------------------------
                                 0.2670   slack (MET)
"""

ROUTE = {
    "detailedroute__route__drc_errors__iter:0": 45,
    "detailedroute__route__drc_errors__iter:1": 5,
    "detailedroute__route__drc_errors": 3,
}
FINISH = {"finish__design__instance__count__stdcell": 214, "finish__timing__hold__ws": 0.11}


def timing(setup, hold):
    return TIMING.format(setup=setup, hold=hold)


def finished_run(root, slow, fast, route=ROUTE, finish=FINISH):
    logs = root / "logs" / flow.DESIGN
    logs.mkdir(parents=True)
    (root / "timing_slow.rpt").write_text(timing(*slow))
    (root / "timing_fast.rpt").write_text(timing(*fast))
    (logs / "5_2_route.json").write_text(json.dumps(route))
    (logs / "6_report.json").write_text(json.dumps(finish))
    return root


# Known answers

def test_slacks_of_one_corner():
    assert flow.read_slacks(timing("499998.6875", "0.2670"), "slow") == (499998.6875, 0.267)


def test_negative_slack_is_kept():
    assert flow.read_slacks(timing("12.5", "-0.0400"), "fast") == (12.5, -0.04)


def test_route_count_is_the_final_one():
    assert flow.read_metric(json.dumps(ROUTE), "route", "detailedroute__route__drc_errors") == 3


def test_finished_run(tmp_path):
    figures = flow.collect(finished_run(tmp_path, ("499998.6875", "0.2670"),
                                        ("499999.6250", "0.1133")))
    assert figures["slow_hold_slack_ns"] == pytest.approx(0.267)
    assert figures["fast_setup_slack_ns"] == pytest.approx(499999.625)
    assert figures["worst_slack_ns"] == pytest.approx(0.1133)
    assert figures["route_violations"] == 3
    assert figures["cells"] == 214


# Worst of unequal slacks, in both orders

@pytest.mark.parametrize("slow, fast", [((5.0, 0.3), (4.0, -0.05)), ((4.0, -0.05), (5.0, 0.3))])
def test_worst_hold_either_corner(slow, fast):
    assert flow.worst_slack({"slow": slow, "fast": fast}) == -0.05


@pytest.mark.parametrize("slow, fast", [((-0.2, 0.1), (3.0, 0.2)), ((3.0, 0.2), (-0.2, 0.1))])
def test_worst_setup_either_corner(slow, fast):
    assert flow.worst_slack({"slow": slow, "fast": fast}) == -0.2


@pytest.mark.parametrize("slow, fast", [(("7.0", "0.3000"), ("6.0", "0.1000")),
                                        (("6.0", "0.1000"), ("7.0", "0.3000"))])
def test_worst_of_a_run_either_order(tmp_path, slow, fast):
    assert flow.collect(finished_run(tmp_path, slow, fast))["worst_slack_ns"] == 0.1


# Missing or garbled reports

def test_missing_corner_report_fails(tmp_path):
    finished_run(tmp_path, ("7.0", "0.3"), ("6.0", "0.1"))
    (tmp_path / "timing_fast.rpt").unlink()
    with pytest.raises(flow.ReportError):
        flow.collect(tmp_path)


def test_missing_route_metrics_fail(tmp_path):
    finished_run(tmp_path, ("7.0", "0.3"), ("6.0", "0.1"))
    (tmp_path / "logs" / flow.DESIGN / "5_2_route.json").unlink()
    with pytest.raises(flow.ReportError):
        flow.collect(tmp_path)


def test_empty_run_fails(tmp_path):
    with pytest.raises(flow.ReportError):
        flow.collect(tmp_path)


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 12.0\n",
    "worst slack min 0.1\n",
    timing("12.0", "abc"),
    timing("INF", "0.1"),
    timing("12.0", "nan"),
    timing("12.0", "0.1") + "worst slack min 0.5\n",
    "Error: report.tcl, 6 cannot read file 6_final.spef.\n" + timing("12.0", "0.1"),
    timing("12.0", "0.1") + "[ERROR STA-0001] no such file\n",
])
def test_garbled_timing_fails(text):
    with pytest.raises(flow.ReportError):
        flow.read_slacks(text, "timing")


@pytest.mark.parametrize("text", [
    "",
    "{",
    "[]",
    json.dumps({"detailedroute__route__drc_errors__iter:0": 0}),
    json.dumps({"detailedroute__route__drc_errors": "0"}),
    json.dumps({"detailedroute__route__drc_errors": 2.5}),
    json.dumps({"detailedroute__route__drc_errors": -1}),
    json.dumps({"detailedroute__route__drc_errors": None}),
    json.dumps({"detailedroute__route__drc_errors": True}),
])
def test_garbled_route_metrics_fail(text):
    with pytest.raises(flow.ReportError):
        flow.read_metric(text, "route", "detailedroute__route__drc_errors")
