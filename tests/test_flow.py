# ------------------------------------------------------------------------------
# test_flow.py    known answers for the flow's report parsers
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from pitvane import flow
from pitvane.flow import FlowError

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def swap_corners(text):
    return text.replace(" slow ", " corner ").replace(" fast ", " slow ").replace(" corner ", " fast ")


def figures(text=None):
    query = flow.query_figures(case("flow_figures.txt") if text is None else text)
    return flow.summarise(query, 3, 3.67e-3, 1.21e-3)


# ------------------------------------------------------------------------------
# Slack, derate and violations
# ------------------------------------------------------------------------------

def test_worst_slack_of_two_corners_keeps_its_sign():
    found = figures()
    assert found["setup_slack_ns"] == pytest.approx(-0.137)
    assert found["hold_slack_ns"] == pytest.approx(0.041)
    assert found["setup_slack_fast_ns"] == pytest.approx(1.92)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.305)


def test_worst_slack_is_picked_in_either_order_of_corners():
    found = figures(swap_corners(case("flow_figures.txt")))
    assert found["setup_slack_ns"] == pytest.approx(-0.137)
    assert found["hold_slack_ns"] == pytest.approx(0.041)
    assert found["setup_slack_fast_ns"] == pytest.approx(-0.137)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.041)


def test_derate_is_the_smaller_of_late_and_early():
    assert figures()["derate_pct"] == pytest.approx(3.0)
    even = case("flow_figures.txt").replace("figure early fast 0.97000", "figure early fast 0.95000")
    assert figures(even)["derate_pct"] == pytest.approx(5.0)


def test_violations_add_drc_and_unrouted_nets():
    found = figures()
    assert (found["drc_violations"], found["unrouted_nets"], found["violations"]) == (3, 2, 5)


def test_record_figures():
    found = figures()
    assert found["cells"] == 3386 and found["fill_cells"] == 16608
    assert found["area_um2"] == pytest.approx(55411.8)
    assert found["power_mw"] == pytest.approx(3.67)
    assert found["power_lock_mw"] == pytest.approx(1.21)


def test_routing_count_is_the_last_iteration():
    assert flow.route_violations(case("flow_route.txt"), case("flow_route_drc.txt")) == 3


def test_clean_routing_counts_zero():
    log = case("flow_route.txt").replace("Number of violations = 3.", "Number of violations = 0.")
    assert flow.route_violations(log, "") == 0


def test_total_power_in_watts():
    assert flow.total_power(case("flow_power.txt")) == pytest.approx(3.67e-3)


# ------------------------------------------------------------------------------
# Missing and garbled reports
# ------------------------------------------------------------------------------

def test_garbled_figure_fails():
    with pytest.raises(FlowError):
        flow.query_figures(case("flow_figures_garbled.txt"))


@pytest.mark.parametrize("line", ["figure hold fast 0.041", "figure late slow 1.05000", "figure unrouted all 2"])
def test_missing_figure_fails(line):
    text = case("flow_figures.txt").replace(line + "\n", "")
    with pytest.raises(FlowError):
        flow.query_figures(text)


def test_figure_printed_twice_fails():
    text = case("flow_figures.txt") + "figure setup slow 0.5\n"
    with pytest.raises(FlowError):
        flow.query_figures(text)


def test_empty_query_fails():
    with pytest.raises(FlowError):
        flow.query_figures("")


def test_routing_log_without_a_count_fails():
    with pytest.raises(FlowError):
        flow.route_violations(case("flow_route_unfinished.txt"), "")


def test_routing_report_that_disagrees_with_its_log_fails():
    with pytest.raises(FlowError):
        flow.route_violations(case("flow_route.txt"), "")


@pytest.mark.parametrize("text", [case("flow_power_cut.txt"), "", case("flow_power.txt") * 2])
def test_garbled_power_report_fails(text):
    with pytest.raises(FlowError):
        flow.total_power(text)
