"""Tests of the readers of the OpenROAD flow's reports (posvid/flow.py)."""

from pathlib import Path

import pytest

from posvid.flow import (ReportError, parse_corner_slack, parse_derate, parse_finish, parse_period,
                         parse_route_violations)

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_final_sdc_gives_period_and_derate():
    sdc = case("flow_final.sdc")
    assert parse_period(sdc) == 100.0
    assert parse_derate(sdc) == pytest.approx(5.0)


def test_least_derate_is_taken_whatever_the_order():
    # early cells 6 %, early nets 3 %, late 8 %, with the late line first
    sdc = case("flow_split_derate.sdc")
    assert parse_period(sdc) == 80.0
    assert parse_derate(sdc) == pytest.approx(3.0)
    reordered = "\n".join(reversed(sdc.splitlines()))
    assert parse_derate(reordered) == pytest.approx(3.0)


def test_later_derate_overrides_earlier():
    sdc = case("flow_final.sdc") + "set_timing_derate -late 1.0200\n"
    assert parse_derate(sdc) == pytest.approx(2.0)


def test_missing_late_derate_fails():
    with pytest.raises(ReportError, match="late"):
        parse_derate(case("flow_no_late_derate.sdc"))


def test_garbled_period_fails():
    with pytest.raises(ReportError, match="not a number"):
        parse_period(case("flow_garbled_period.sdc"))


def test_missing_clock_fails():
    with pytest.raises(ReportError, match="0 clocks"):
        parse_period("set_timing_derate -early 0.9500\n")


def test_derate_on_objects_is_refused():
    with pytest.raises(ReportError, match="objects"):
        parse_derate(case("flow_final.sdc") + "set_timing_derate -late 1.0100 [get_cells {_270_}]\n")


def test_corner_slacks_are_read():
    slacks = parse_corner_slack(case("flow_corner_slack.rpt"), 100.0)
    assert slacks == {
        ("slow", "setup"): 2.4792,
        ("slow", "hold"): 0.496,
        ("fast", "setup"): 3.7847,
        ("fast", "hold"): -0.0213,
    }


def test_missing_corner_slack_fails():
    with pytest.raises(ReportError, match="fast hold"):
        parse_corner_slack(case("flow_corner_slack_no_fast_hold.rpt"), 100.0)


def test_garbled_slack_fails():
    with pytest.raises(ReportError, match="not a number"):
        parse_corner_slack(case("flow_corner_slack_garbled.rpt"), 100.0)


def test_untimed_slack_fails():
    with pytest.raises(ReportError, match="nothing timed"):
        parse_corner_slack(case("flow_corner_slack_untimed.rpt"), 100.0)


def test_repeated_slack_fails():
    with pytest.raises(ReportError, match="twice"):
        parse_corner_slack(case("flow_corner_slack.rpt") + "slow setup 1.0\n", 100.0)


def test_route_violations_agree_with_drc_report():
    assert parse_route_violations(case("flow_route.json"), case("flow_route_drc.rpt")) == 2


def test_clean_route_has_an_empty_drc_report():
    assert parse_route_violations('{"detailedroute__route__drc_errors": 0}', "") == 0


def test_route_metric_against_drc_report_mismatch_fails():
    with pytest.raises(ReportError, match="lists 2"):
        parse_route_violations('{"detailedroute__route__drc_errors": 0}', case("flow_route_drc.rpt"))


def test_missing_route_metric_fails():
    with pytest.raises(ReportError, match="missing"):
        parse_route_violations(case("flow_route_no_metric.json"), "")


def test_garbled_route_metric_fails():
    with pytest.raises(ReportError, match="not a number"):
        parse_route_violations('{"detailedroute__route__drc_errors": "0"}', "")
    with pytest.raises(ReportError, match="not JSON"):
        parse_route_violations('{"detailedroute__route__drc_errors": 0', "")


def test_finish_metrics_are_read():
    assert parse_finish(case("flow_finish.json")) == {
        "cells": 419,
        "cell_area_um2": 3988.83,
        "die_area_um2": 10803.5,
    }
