# ------------------------------------------------------------------------------
# test_flow_bench.py   report parsing of the flow bench
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))

import flow_bench as fb  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Detailed router
# ------------------------------------------------------------------------------

def test_violations_after_last_iteration():
    assert fb.route_violations(case("flow_route.log")) == 0


def test_violations_of_the_last_router_run():
    assert fb.route_violations(case("flow_route_left.log")) == 2


@pytest.mark.parametrize("name", ["flow_route_unfinished.log", "flow_route_garbled.log"])
def test_route_log_without_a_final_count_fails(name):
    with pytest.raises(fb.FlowReportError):
        fb.route_violations(case(name))


def test_empty_route_log_fails():
    with pytest.raises(fb.FlowReportError):
        fb.route_violations("")


# ------------------------------------------------------------------------------
# Timing runs
# ------------------------------------------------------------------------------

def test_corner_known_answer():
    figures = fb.parse_corner(case("flow_sta_slow.log"))
    assert figures["setup"] == pytest.approx(0.1125)
    assert figures["hold"] == pytest.approx(0.00825)
    assert figures["area"] == pytest.approx(10510)
    assert figures["utilisation"] == pytest.approx(55)
    assert figures["cells"] == 76543


def test_negative_slack_keeps_its_sign():
    assert fb.parse_corner(case("flow_sta_fast.log"))["hold"] == pytest.approx(-0.0035)


def test_slack_in_nanoseconds_is_not_scaled():
    text = case("flow_sta_slow.log").replace(" time 1ps", " time 1ns")
    assert fb.parse_corner(text)["setup"] == pytest.approx(112.5)


@pytest.mark.parametrize("name", ["flow_sta_no_hold.log", "flow_sta_garbled.log",
                                  "flow_sta_stray.log", "flow_sta_unconstrained.log"])
def test_bad_timing_report_fails(name):
    with pytest.raises(fb.FlowReportError):
        fb.parse_corner(case(name))


def test_timing_report_without_end_fails():
    text = case("flow_sta_slow.log").replace("flow_bench section end", "")
    with pytest.raises(fb.FlowReportError):
        fb.parse_corner(text)


def test_unknown_time_unit_fails():
    text = case("flow_sta_slow.log").replace(" time 1ps", " time 10ps")
    with pytest.raises(fb.FlowReportError):
        fb.parse_corner(text)


# ------------------------------------------------------------------------------
# Worst over the corners
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slack_in_either_order(order):
    slow = fb.parse_corner(case("flow_sta_slow.log"))
    fast = fb.parse_corner(case("flow_sta_fast.log"))
    timed = {"slow": slow, "fast": fast}
    corners = {name: timed[name] for name in order}
    assert fb.worst(corners, "setup") == (pytest.approx(0.1125), "slow")
    assert fb.worst(corners, "hold") == (pytest.approx(-0.0035), "fast")


def test_no_corner_fails():
    with pytest.raises(fb.FlowReportError):
        fb.worst({}, "setup")
