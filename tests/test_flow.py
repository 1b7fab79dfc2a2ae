# Flow bench report reading tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402


def case(name):
    return flow.read_report(CASES / name)


def test_slow_report_gives_setup_then_signed_hold():
    assert flow.parse_sta(case("flow_sta_slow.txt"), "slow") == (12.5, -0.25)


def test_fast_report_gives_setup_then_hold():
    assert flow.parse_sta(case("flow_sta_fast.txt"), "fast") == (14.75, 0.0625)


@pytest.mark.parametrize("name, corner", [
    ("flow_sta_slow.txt", "fast"),
    ("flow_sta_fast.txt", "slow"),
])
def test_report_of_other_corner_fails(name, corner):
    with pytest.raises(flow.FlowError, match="not " + corner):
        flow.parse_sta(case(name), corner)


def test_figures_keep_corners_and_checks_apart():
    slacks = {
        "slow": flow.parse_sta(case("flow_sta_slow.txt"), "slow"),
        "fast": flow.parse_sta(case("flow_sta_fast.txt"), "fast"),
    }
    violations = flow.parse_route(case("flow_route.log"), case("flow_route_drc.rpt"))
    assert flow.figure_lines(slacks, violations) == [
        "setup_slow_ns = 12.5000",
        "setup_fast_ns = 14.7500",
        "hold_slow_ns = -0.2500",
        "hold_fast_ns = 0.0625",
        "route_violations = 3",
    ]


def test_figures_leave_out_a_corner_that_failed():
    slacks = {"fast": (14.75, 0.0625)}
    assert flow.figure_lines(slacks, None) == [
        "setup_fast_ns = 14.7500",
        "hold_fast_ns = 0.0625",
    ]


@pytest.mark.parametrize("name, message", [
    ("flow_sta_garbled.txt", "unreadable setup_ns"),
    ("flow_sta_cut.txt", "no 'hold_ns =' line"),
    ("flow_sta_unconstrained.txt", "no path was timed"),
    ("flow_sta_unannotated.txt", "no extracted parasitics"),
])
def test_bad_timing_report_fails(name, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.parse_sta(case(name), "slow")


def test_missing_report_fails():
    with pytest.raises(flow.FlowError, match="missing report"):
        case("flow_sta_none.txt")


def test_route_count_is_the_last_iteration():
    assert flow.parse_route(case("flow_route.log"), case("flow_route_drc.rpt")) == 3


def test_route_count_against_clean_report_fails():
    with pytest.raises(flow.FlowError, match="lists 0"):
        flow.parse_route(case("flow_route.log"), "")


def test_garbled_route_log_fails():
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.parse_route(case("flow_route_garbled.log"), "")


def test_libraries_of_each_corner():
    libraries = flow.parse_libraries(case("flow_libraries.txt"))
    assert libraries == {
        "slow": ["/kit/lib/cells_slow.lib", "/kit/lib/pads_slow.lib"],
        "fast": ["/kit/lib/cells_fast.lib"],
    }


def test_missing_corner_libraries_fail():
    with pytest.raises(flow.FlowError, match="FAST_LIB_FILES"):
        flow.parse_libraries("SLOW_LIB_FILES: /kit/lib/cells_slow.lib\n")
