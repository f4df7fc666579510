"""Parsers of the flow's route and timing reports"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))

import run_flow  # noqa: E402
from run_flow import FlowError  # noqa: E402

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# route violations

def test_a_clean_route_reads_the_last_iteration():
    assert run_flow.route_violations(case("flow_route_clean.log"), "") == 0


def test_violations_left_after_the_last_iteration_are_counted():
    assert run_flow.route_violations(case("flow_route_left.log"), case("flow_route_markers.rpt")) == 3


def test_a_marker_file_that_disagrees_with_the_log_fails():
    with pytest.raises(FlowError, match="marker file holds 3"):
        run_flow.route_violations(case("flow_route_clean.log"), case("flow_route_markers.rpt"))
    with pytest.raises(FlowError, match="marker file holds 0"):
        run_flow.route_violations(case("flow_route_left.log"), "")


def test_a_missing_marker_file_fails():
    with pytest.raises(FlowError, match="no marker file"):
        run_flow.route_violations(case("flow_route_clean.log"), None)


def test_a_route_log_cut_short_fails():
    with pytest.raises(FlowError, match="end of routing"):
        run_flow.route_violations(case("flow_route_cut.log"), "")


def test_a_route_log_without_a_count_fails():
    with pytest.raises(FlowError, match="no count"):
        run_flow.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


# slack

def test_slack_of_each_side_is_read():
    assert run_flow.worst_slack(case("flow_timing_slow.rpt"), "max") == pytest.approx(6.0608)
    assert run_flow.worst_slack(case("flow_timing_slow.rpt"), "min") == pytest.approx(0.3511)
    assert run_flow.worst_slack(case("flow_timing_fast.rpt"), "max") == pytest.approx(7.1248)
    assert run_flow.worst_slack(case("flow_timing_fast.rpt"), "min") == pytest.approx(0.1167)


def test_a_negative_slack_keeps_its_sign():
    assert run_flow.worst_slack(case("flow_timing_negative.rpt"), "max") == pytest.approx(-0.2150)


def test_a_garbled_slack_fails():
    with pytest.raises(FlowError, match="not a number"):
        run_flow.worst_slack(case("flow_timing_garbled.rpt"), "max")
    with pytest.raises(FlowError, match="0 lines"):
        run_flow.worst_slack(case("flow_timing_garbled.rpt"), "min")


def test_a_missing_report_fails():
    with pytest.raises(FlowError, match="0 lines"):
        run_flow.worst_slack("", "max")


def test_an_untimed_design_fails():
    with pytest.raises(FlowError, match="no path"):
        run_flow.worst_slack("worst slack max INF\nworst slack min INF\n", "max")
    with pytest.raises(FlowError, match="no path"):
        run_flow.worst_slack("worst slack max 1e+30\nworst slack min 1e+30\n", "min")


def test_unconstrained_endpoints_fail():
    with pytest.raises(FlowError, match="unconstrained endpoints"):
        run_flow.worst_slack(case("flow_timing_unconstrained.rpt"), "max")


# worst of the corners

def test_the_worse_corner_is_picked_in_either_order():
    slow = case("flow_timing_slow.rpt")
    fast = case("flow_timing_fast.rpt")
    for reports in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        setup = run_flow.worst({corner: run_flow.worst_slack(text, "max") for corner, text in reports.items()})
        hold = run_flow.worst({corner: run_flow.worst_slack(text, "min") for corner, text in reports.items()})
        assert setup == (pytest.approx(6.0608), "slow")
        assert hold == (pytest.approx(0.1167), "fast")


def test_a_negative_corner_wins_in_either_order():
    assert run_flow.worst({"slow": -0.2150, "fast": 7.1248}) == (-0.2150, "slow")
    assert run_flow.worst({"fast": 7.1248, "slow": -0.2150}) == (-0.2150, "slow")


def test_no_corner_fails():
    with pytest.raises(FlowError):
        run_flow.worst({})


# design size

def test_design_size_is_read():
    assert run_flow.design_size(case("flow_timing_slow.rpt")) == (322, pytest.approx(15866.9))


def test_a_report_without_the_design_size_fails():
    with pytest.raises(FlowError, match="size"):
        run_flow.design_size("worst slack max 6.0608\n")
