"""Tests of the flow bench's report parsing"""

import os

import pytest

from benchload import CASES, load_bench, read_case

flow = load_bench("flow")


def swap_groups(text):
    """The same report with the two paths of each slack section in the other order."""
    head, rest = text.split("== setup")
    setup, rest = rest.split("== hold")
    hold, tail = rest.split("== unconstrained")
    swapped = []
    for section in (setup, hold):
        stated, first, second = section.split("Startpoint:")
        swapped.append(f"{stated}Startpoint:{second.rstrip()}\n\n\nStartpoint:{first}")
    return f"{head}== setup{swapped[0]}== hold{swapped[1]}== unconstrained{tail}"


# corner reports
def test_slow_corner_report():
    print("slow corner report of a routed run")
    corner = flow.parse_corner(read_case("flow_corner_slow.rpt"), "slow")
    assert corner["setup_ps"] == pytest.approx(231.20)
    assert corner["hold_ps"] == pytest.approx(39.62)
    assert corner["power_w"] == pytest.approx(2.1616e-4)
    assert corner["unconstrained"] == []


def test_figures_in_ns_and_mw():
    print("figures of known corners in ns and mW")
    corners = {
        "slow": {"setup_ps": 231.2, "hold_ps": 39.62, "power_w": 2.0e-4},
        "fast": {"setup_ps": 904.17, "hold_ps": -19.45, "power_w": 3.0e-4},
        "typical": {"setup_ps": 877.4, "hold_ps": 27.41, "power_w": 2.2624e-4},
    }
    figures = flow.corner_figures(corners)
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.2312)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.03962)
    assert figures["setup_slack_fast_ns"] == pytest.approx(0.90417)
    assert figures["hold_slack_fast_ns"] == pytest.approx(-0.01945)
    assert figures["power_mw"] == pytest.approx(0.22624)


@pytest.mark.parametrize("order", ["as written", "swapped"])
def test_worst_group_in_both_orders(order):
    print(f"two path groups with unequal slacks, {order}")
    text = read_case("flow_corner_two_groups.rpt")
    if order == "swapped":
        text = swap_groups(text)
        assert text.index("80.25   slack") < text.index("120.50   slack")
    corner = flow.parse_corner(text, "fast")
    assert corner["setup_ps"] == pytest.approx(80.25)
    assert corner["hold_ps"] == pytest.approx(-12.40)
    assert corner["power_w"] == pytest.approx(3.025e-4)
    assert corner["unconstrained"] == ["Warning: There is 1 unconstrained endpoint.", "cmp_swap"]


def test_worst_that_disagrees_fails():
    print("a stated worst slack that no path gives")
    text = read_case("flow_corner_two_groups.rpt").replace("worst slack max 80.25", "worst slack max 120.50")
    with pytest.raises(flow.FlowError, match="against the timer"):
        flow.parse_corner(text, "fast")


def test_wrong_corner_fails():
    print("a report of another corner")
    with pytest.raises(flow.FlowError, match="no 'corner slow' line"):
        flow.parse_corner(read_case("flow_corner_two_groups.rpt"), "slow")


def test_missing_section_fails():
    print("a report cut before its power section")
    text = read_case("flow_corner_slow.rpt")
    text = text[:text.index("== power")]
    with pytest.raises(flow.FlowError, match="report sections"):
        flow.parse_corner(text, "slow")


def test_garbled_slack_fails():
    print("a slack line without a number")
    text = read_case("flow_corner_two_groups.rpt").replace("80.25   slack (MET)", "nan   slack (MET)")
    with pytest.raises(flow.FlowError, match="no slack line"):
        flow.parse_corner(text, "fast")


def test_timer_error_fails():
    print("a report where the timer stopped")
    text = read_case("flow_corner_two_groups.rpt").replace("== end", "Error: corner.tcl, 12 no such clock\n== end")
    with pytest.raises(flow.FlowError, match="the timer stopped"):
        flow.parse_corner(text, "fast")


def test_missing_report_fails():
    print("a report that the flow did not write")
    with pytest.raises(flow.FlowError, match="no report"):
        flow.read(os.path.join(CASES, "flow_corner_absent.rpt"))


# route and finish reports
def test_route_violations():
    print("route DRC report with two violations")
    assert flow.route_violations(read_case("flow_route_drc.rpt"), read_case("flow_route_metrics.json")) == 2


def test_clean_route():
    print("empty route DRC report")
    assert flow.route_violations("", '{"detailedroute__route__drc_errors": 0}') == 0


def test_route_count_disagreement_fails():
    print("a DRC report that lists fewer violations than the metrics")
    with pytest.raises(flow.FlowError, match="count 2 violations, its DRC report 0"):
        flow.route_violations("", read_case("flow_route_metrics.json"))


def test_garbled_route_report_fails():
    print("a DRC report with a line of another format")
    with pytest.raises(flow.FlowError, match="unparsable line"):
        flow.route_violations("2 violations\n", read_case("flow_route_metrics.json"))


def test_finish_metrics():
    print("cell count and area of the finished layout")
    text = read_case("flow_finish_metrics.json")
    assert flow.parse_metric(text, "finish__design__instance__count__stdcell") == 3725
    assert flow.parse_metric(text, "finish__design__instance__area__stdcell") == pytest.approx(410.631)


def test_missing_metric_fails():
    print("a metrics file without the cell count")
    with pytest.raises(flow.FlowError, match="no finish__design__instance__count__stdcell"):
        flow.parse_metric('{"finish__design__instance__area__stdcell": 410.6}',
                          "finish__design__instance__count__stdcell")


def test_garbled_metrics_fail():
    print("a metrics file cut short")
    with pytest.raises(flow.FlowError, match="unreadable metrics"):
        flow.parse_metric(read_case("flow_finish_metrics.json")[:40], "finish__design__instance__area__stdcell")
