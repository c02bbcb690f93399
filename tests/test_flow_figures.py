"""The flow's figures from timing logs, the router's DRC report and the route metrics, good and broken."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import figures  # noqa: E402
from figures import FlowError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def text(name):
    return (CASES / name).read_text()


# setup worst second and hold worst first, then the paths swapped
@pytest.mark.parametrize("case", ["flow_timing.log", "flow_timing_reversed.log"])
def test_worst_setup_and_hold_in_either_order(case):
    setup, hold = figures.worst_slacks(text(case))
    assert setup == pytest.approx(-0.1409, abs=1e-6)
    assert hold == pytest.approx(0.1696, abs=1e-6)


@pytest.mark.parametrize("case", ["flow_timing_no_hold.log", "flow_timing_garbled.log", "flow_timing_sign.log"])
def test_missing_garbled_or_contradicting_slack_fails(case):
    with pytest.raises(FlowError):
        figures.worst_slacks(text(case))


def test_empty_timing_log_fails():
    with pytest.raises(FlowError):
        figures.worst_slacks("")
    with pytest.raises(FlowError):
        figures.unrouted_nets("")


def test_unrouted_nets():
    assert figures.unrouted_nets(text("flow_timing.log")) == 0
    assert figures.unrouted_nets("unrouted nets: 7\n") == 7
    with pytest.raises(FlowError):
        figures.unrouted_nets("unrouted nets: 1\nunrouted nets: 1\n")


def test_drc_markers():
    assert figures.drc_markers(text("flow_route_drc.rpt")) == 2
    assert figures.drc_markers("") == 0
    with pytest.raises(FlowError):
        figures.drc_markers(text("flow_route_drc_garbled.rpt"))
    with pytest.raises(FlowError):
        figures.drc_markers("detailed routing did not finish\n")


def test_violations_add_drc_antenna_and_unrouted():
    assert figures.route_metrics(text("flow_route.json")) == (2, 3)
    assert figures.violations(text("flow_route_drc.rpt"), text("flow_route.json"), 4) == 9


@pytest.mark.parametrize("case", ["flow_route_no_antenna.json", "flow_route_garbled.json"])
def test_missing_or_garbled_route_metrics_fail(case):
    with pytest.raises(FlowError):
        figures.route_metrics(text(case))


def test_drc_report_and_metrics_that_disagree_fail():
    with pytest.raises(FlowError):
        figures.violations("", text("flow_route.json"), 0)


def test_main_prints_five_figures(capsys):
    args = ["--drc", str(CASES / "flow_route_drc.rpt"), "--metrics", str(CASES / "flow_route.json"),
            "--slow", str(CASES / "flow_timing.log"), "--fast", str(CASES / "flow_timing_reversed.log")]
    assert figures.main(args) == 0
    assert capsys.readouterr().out.splitlines() == [
        "violations = 5",
        "setup_slack_slow_ns = -0.1409",
        "hold_slack_slow_ns = 0.1696",
        "setup_slack_fast_ns = -0.1409",
        "hold_slack_fast_ns = 0.1696",
    ]


def test_main_fails_on_a_missing_file(capsys):
    args = ["--drc", str(CASES / "no_such_report.rpt"), "--metrics", str(CASES / "flow_route.json"),
            "--slow", str(CASES / "flow_timing.log"), "--fast", str(CASES / "flow_timing.log")]
    assert figures.main(args) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no_such_report.rpt" in captured.err
