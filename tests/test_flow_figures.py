import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import flow_figures  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "flow_figures.py")


def case(name):
    return os.path.join(CASES, name)


def run(sta, log="route_clean.log", metrics="route_clean.json", drc="drc_clean.rpt"):
    return subprocess.run([sys.executable, SCRIPT, "--sta", *[case(name) for name in sta],
                           "--route-log", case(log), "--route-metrics", case(metrics),
                           "--drc-report", case(drc)], capture_output=True, text=True)


# timing

def test_one_corner_is_read():
    assert flow_figures.parse_sta(case("sta_slow_a.rpt")) == {
        "corner": "slow", "setup_slack_ns": 5996.9, "hold_slack_ns": 0.4123}


@pytest.mark.parametrize("order", [("sta_slow_a.rpt", "sta_fast_a.rpt"), ("sta_fast_a.rpt", "sta_slow_a.rpt")])
def test_setup_worst_at_slow_hold_worst_at_fast(order):
    setup, hold, where = flow_figures.worst_slacks([case(name) for name in order])
    assert (setup, hold) == (5996.9, 0.1502)
    assert where == {"setup_slack_ns": "slow", "hold_slack_ns": "fast"}


@pytest.mark.parametrize("order", [("sta_slow_b.rpt", "sta_fast_b.rpt"), ("sta_fast_b.rpt", "sta_slow_b.rpt")])
def test_setup_worst_at_fast_hold_worst_at_slow(order):
    setup, hold, where = flow_figures.worst_slacks([case(name) for name in order])
    assert (setup, hold) == (-0.125, -0.031)
    assert where == {"setup_slack_ns": "fast", "hold_slack_ns": "slow"}


@pytest.mark.parametrize("name", ["sta_garbled.rpt", "sta_no_hold.rpt", "sta_infinite.rpt", "sta_twice.rpt",
                                  "route_clean.log", "no_such_corner.rpt"])
def test_bad_sta_report_fails(name):
    with pytest.raises(flow_figures.FigureError):
        flow_figures.parse_sta(case(name))


def test_corner_given_twice_fails():
    with pytest.raises(flow_figures.FigureError, match="twice"):
        flow_figures.worst_slacks([case("sta_slow_a.rpt"), case("sta_slow_b.rpt")])


# routing

def test_clean_route_is_zero():
    assert flow_figures.route_violations(case("route_clean.log"), case("route_clean.json"),
                                         case("drc_clean.rpt")) == 0


def test_last_iteration_counts():
    assert flow_figures.route_violations(case("route_three.log"), case("route_three.json"),
                                         case("drc_three.rpt")) == 3


@pytest.mark.parametrize("log, metrics, drc", [
    ("route_garbled.log", "route_three.json", "drc_three.rpt"),
    ("route_unfinished.log", "route_three.json", "drc_three.rpt"),
    ("route_three.log", "route_three.json", "drc_garbled.rpt"),
    ("route_three.log", "sta_slow_a.rpt", "drc_three.rpt"),
    ("route_three.log", "route_clean.json", "drc_three.rpt"),
    ("route_three.log", "route_three.json", "drc_clean.rpt"),
    ("no_such_route.log", "route_three.json", "drc_three.rpt"),
    ("route_three.log", "route_three.json", "no_such_drc.rpt"),
])
def test_bad_route_reports_fail(log, metrics, drc):
    with pytest.raises(flow_figures.FigureError):
        flow_figures.route_violations(case(log), case(metrics), case(drc))


# the command

def test_command_prints_three_figures():
    result = run(["sta_fast_b.rpt", "sta_slow_b.rpt"], "route_three.log", "route_three.json", "drc_three.rpt")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "setup_slack_ns = -0.1250", "hold_slack_ns = -0.0310", "route_violations = 3"]


@pytest.mark.parametrize("sta, log", [
    (["sta_slow_a.rpt", "sta_garbled.rpt"], "route_clean.log"),
    (["sta_slow_a.rpt", "no_such_corner.rpt"], "route_clean.log"),
    (["sta_slow_a.rpt", "sta_fast_a.rpt"], "route_garbled.log"),
])
def test_command_fails_without_figures(sta, log):
    result = run(sta, log)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("flow_figures: ")
