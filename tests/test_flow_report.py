import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

from run_flow import (ReportError, corner_figures, read_report, route_violations,  # noqa: E402
                      total_violations, worst_slack)

CASES = Path(__file__).resolve().parent / "cases"


def figures(name):
    return corner_figures(read_report(CASES / name))


# SLACK
def test_setup_worse_gives_negative_setup_slack():
    corner = figures("flow_corner_setup_worse.log")
    assert corner["setup"] == -0.125
    assert corner["hold"] == 0.3025
    assert worst_slack(corner) == -0.125


def test_hold_worse_gives_hold_slack():
    corner = figures("flow_corner_hold_worse.log")
    assert corner["setup"] == 2.7272
    assert corner["hold"] == 0.1395
    assert worst_slack(corner) == 0.1395


# COUNTS
def test_corner_counts():
    corner = figures("flow_corner_setup_worse.log")
    assert (corner["slew"], corner["capacitance"], corner["fanout"]) == (2, 1, 0)
    assert corner["antenna"] == 3


def test_route_count_is_the_last_iteration():
    assert route_violations(read_report(CASES / "flow_route_open.log")) == 52
    assert route_violations(read_report(CASES / "flow_route_clean.log")) == 0


def test_total_counts_antennas_once_and_limits_at_each_corner():
    slow = figures("flow_corner_setup_worse.log")
    fast = figures("flow_corner_hold_worse.log")
    # route 7, antennas 3, slow limits 2 + 1, fast fanout 5
    assert total_violations({"slow": slow, "fast": fast}, 7) == 18
    assert total_violations({"fast": fast, "slow": slow}, 7) == 18


# BROKEN REPORTS
def test_missing_report_fails():
    with pytest.raises(ReportError):
        read_report(CASES / "flow_corner_absent.log")


def test_unreadable_slack_fails():
    with pytest.raises(ReportError):
        figures("flow_corner_garbled.log")


def test_truncated_session_fails():
    with pytest.raises(ReportError):
        figures("flow_corner_truncated.log")


def test_route_log_without_count_fails():
    with pytest.raises(ReportError):
        route_violations(read_report(CASES / "flow_corner_hold_worse.log"))
