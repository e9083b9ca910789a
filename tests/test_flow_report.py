# ============================================================================
# test_flow_report.py  Route and slack figures from hand-written reports
# ============================================================================

from pathlib import Path

import pytest

import flow_report
from flow_report import ReportError

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def swap_rows(text, first, second):
    lines = text.splitlines(True)
    lines[first], lines[second] = lines[second], lines[first]
    return "".join(lines)


def row_index(text, endpoint):
    return next(index for index, line in enumerate(text.splitlines()) if line.startswith(endpoint))


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def test_setup_known_answer():
    assert flow_report.worst_slack(case("setup_slow.rpt"), "max") == 4.0571


def test_violated_hold_stays_negative():
    assert flow_report.worst_slack(case("hold_fast.rpt"), "min") == -0.0790


@pytest.mark.parametrize("name, check, worst, other", [
    ("setup_slow.rpt", "max", "energy[19]", "energy[15]"),
    ("hold_fast.rpt", "min", "sequencer.cmp_previous", "energy[8]"),
])
def test_worst_is_picked_in_either_order(name, check, worst, other):
    text = case(name)
    swapped = swap_rows(text, row_index(text, worst), row_index(text, other))
    assert flow_report.worst_slack(swapped, check) == flow_report.worst_slack(text, check)
    assert sorted(flow_report.endpoint_slacks(swapped, check)) == sorted(flow_report.endpoint_slacks(text, check))


def test_worst_group_is_picked_in_either_order():
    text = case("setup_slow.rpt")
    head, clock = text.split("max_delay/setup group clk")
    preamble, asynchronous = head.split("max_delay/setup group asynchronous")
    reordered = preamble + "max_delay/setup group clk" + clock + "max_delay/setup group asynchronous" + asynchronous
    assert flow_report.worst_slack(reordered, "max") == 4.0571


def test_swapped_sign_fails():
    text = case("hold_fast.rpt").replace("-0.0790 (VIOLATED)", " 0.0790 (MET)")
    with pytest.raises(ReportError, match="times"):
        flow_report.worst_slack(text, "min")


def test_sign_against_verdict_fails():
    text = case("setup_slow.rpt").replace("4.0571 (MET)", "4.0571 (VIOLATED)")
    with pytest.raises(ReportError, match="verdict"):
        flow_report.worst_slack(text, "max")


@pytest.mark.parametrize("name, check", [("setup_slow.rpt", "min"), ("hold_fast.rpt", "max")])
def test_report_of_the_other_check_fails(name, check):
    with pytest.raises(ReportError):
        flow_report.worst_slack(case(name), check)


@pytest.mark.parametrize("text", [
    "",
    "OpenROAD 26Q2\nNo paths found.\n",
    case("setup_slow.rpt").replace("6.0516    4.0571 (MET)", "6.0516"),
    case("setup_slow.rpt").replace("10.1087", "10.1O87"),
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(ReportError):
        flow_report.worst_slack(text, "max")


# ----------------------------------------------------------------------------
# Detailed routing
# ----------------------------------------------------------------------------

def test_clean_route_known_answer():
    assert flow_report.route_violations(case("route_clean.log"), case("route_clean.rpt")) == 0


def test_violations_are_counted():
    assert flow_report.route_violations(case("route_left.log"), case("route_left.rpt")) == 2


@pytest.mark.parametrize("log, report", [
    ("route_stopped.log", "route_clean.rpt"),                        # router never finished
    ("route_left.log", "route_clean.rpt"),                           # report lost its entries
    ("route_clean.log", "route_left.rpt"),                           # report of another run
    ("route_clean.log", "violation type: Short\n\tsrcs: net:_0075_\n"),  # cut off
    ("route_clean.log", "DRC report unavailable\n"),                 # not a report
])
def test_unfinished_or_garbled_route_fails(log, report):
    log_text = case(log)
    report_text = case(report) if report.endswith(".rpt") else report
    with pytest.raises(ReportError):
        flow_report.route_violations(log_text, report_text)


# ----------------------------------------------------------------------------
# Size
# ----------------------------------------------------------------------------

def test_cell_usage_leaves_fill_out():
    count, area = flow_report.cell_usage(case("cell_usage.log"))
    assert count == 1567
    assert area == pytest.approx(20335.79, abs=0.01)


@pytest.mark.parametrize("text", [
    "",
    case("cell_usage.log").replace("10556", "10557"),
    case("cell_usage.log").replace("  Total                                 10556   52145.86\n", ""),
])
def test_garbled_cell_usage_fails(text):
    with pytest.raises(ReportError):
        flow_report.cell_usage(text)
