"""Tests of the flow's slack and violation readers."""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "run.py"
SPEC = importlib.util.spec_from_file_location("flow_run", SCRIPT)
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

REPORT = """Startpoint: rst_n (input port clocked by ref_clk)
Endpoint: count[4]$_DFFE_PN0P_
            0.532   slack (MET)

"""


def timing_log(setup, hold):
    return f"{REPORT}setup_slack_ns = {setup}\nhold_slack_ns = {hold}\n"


def test_slacks_are_read_in_ns():
    print("a log with setup 0.1704 ns and hold 0.2044 ns")
    assert flow.read_slacks(timing_log("0.1704", "0.2044")) == (0.1704, 0.2044)


def test_worst_is_setup_when_setup_is_lower():
    print("setup 0.1704 below hold 0.2044")
    assert flow.worst_slack(timing_log("0.1704", "0.2044")) == 0.1704


def test_worst_is_hold_when_hold_is_lower():
    print("hold 0.1704 below setup 0.2044")
    assert flow.worst_slack(timing_log("0.2044", "0.1704")) == 0.1704


def test_negative_slack_keeps_its_sign():
    print("a hold violation of -0.7335 ns")
    assert flow.worst_slack(timing_log("0.3347", "-0.7335")) == -0.7335


@pytest.mark.parametrize(
    "text",
    [
        REPORT,
        f"{REPORT}setup_slack_ns = 0.1704\n",
        f"{REPORT}hold_slack_ns = 0.2044\n",
        timing_log("0.17O4", "0.2044"),
        timing_log("INF", "0.2044"),
        timing_log("0.1704", "1000000000000000019884624838656.0000"),
        timing_log("0.1704", "0.2044") + "setup_slack_ns = 0.5\n",
        "[WARNING STA-0349] pin 'gate$*/CLK' not found.\n" + timing_log("0.1704", "0.2044"),
        "",
    ],
    ids=["no figures", "no hold", "no setup", "garbled", "infinite", "unconstrained", "twice", "warning", "empty"],
)
def test_bad_timing_log_fails(text):
    print("a timing log that must not give a slack")
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text)


def test_violations_add_drc_and_antenna():
    print("3 DRC violations and 2 antenna nets")
    metrics = {flow.DRC_KEY: 3, flow.ANTENNA_KEY: 2, "detailedroute__route__drc_errors__iter:0": 40}
    assert flow.read_violations(metrics) == 5


@pytest.mark.parametrize(
    "metrics",
    [
        {flow.DRC_KEY: 0},
        {flow.ANTENNA_KEY: 0},
        {flow.DRC_KEY: 0, flow.ANTENNA_KEY: -1},
        {flow.DRC_KEY: "0", flow.ANTENNA_KEY: 0},
        {flow.DRC_KEY: None, flow.ANTENNA_KEY: 0},
        {},
    ],
    ids=["no antenna", "no drc", "antenna not run", "text", "null", "empty"],
)
def test_bad_route_metrics_fail(metrics):
    print("route metrics that must not give a count")
    with pytest.raises(flow.FlowError):
        flow.read_violations(metrics)
