# =============================================================================
# test_flow_figures.py  Tests of the flow figure reader
# =============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))

import flow_figures  # noqa: E402

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 179.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 12.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
"""

SIZE = "cells = 1540\ncell_area_um2 = 16517.1\ncore_area_um2 = 36872.9\n"


def timing(setup, hold):
    return (f"clk   setup 795.5 ns   hold 0.2 ns\n"
            f"setup_slack_ns = {setup}\nhold_slack_ns = {hold}\n")


# Routing

def test_last_iteration_counts():
    assert flow_figures.route_violations(ROUTE_LOG) == 3


def test_missing_violation_count_fails():
    with pytest.raises(flow_figures.FigureError):
        flow_figures.route_violations("[INFO DRT-0195] Start routing.\n")


def test_garbled_violation_count_fails():
    with pytest.raises(flow_figures.FigureError):
        flow_figures.route_violations("  Number of violations = many.\n")


# Slack

def test_slacks_read():
    assert flow_figures.slacks(timing("15.4263", "-0.0312")) == \
        {"setup": 15.4263, "hold": -0.0312}


@pytest.mark.parametrize("slow, fast", [
    (timing("2.5", "0.30"), timing("7.5", "-0.05")),
    (timing("7.5", "-0.05"), timing("2.5", "0.30")),
])
def test_worst_over_corners_in_both_orders(slow, fast):
    lines = flow_figures.figures(ROUTE_LOG, {"slow": slow, "fast": fast}, SIZE)
    assert "setup_slack_ns = 2.5000" in lines
    assert "hold_slack_ns = -0.0500" in lines


def test_unconstrained_slack_fails():
    with pytest.raises(flow_figures.FigureError):
        flow_figures.slacks(timing("1e+30", "0.1"))


def test_missing_hold_fails():
    with pytest.raises(flow_figures.FigureError):
        flow_figures.slacks("setup_slack_ns = 1.0\n")


def test_garbled_slack_fails():
    with pytest.raises(flow_figures.FigureError):
        flow_figures.slacks(timing("nan", "0.1"))


def test_repeated_slack_fails():
    with pytest.raises(flow_figures.FigureError):
        flow_figures.slacks(timing("1.0", "0.1") + "hold_slack_ns = 0.5\n")


# Size

def test_size_read():
    assert flow_figures.size(SIZE)["cells"] == 1540


def test_missing_area_fails():
    with pytest.raises(flow_figures.FigureError):
        flow_figures.size("cells = 1540\ncell_area_um2 = 16517.1\n")


# Command

def test_missing_report_fails(tmp_path):
    route = tmp_path / "route.log"
    route.write_text(ROUTE_LOG)
    size = tmp_path / "size.log"
    size.write_text(SIZE)
    slow = tmp_path / "slow.log"
    slow.write_text(timing("1.0", "0.1"))
    arguments = [route, size, slow, tmp_path / "fast.log"]
    assert flow_figures.main([str(path) for path in arguments]) == 1
