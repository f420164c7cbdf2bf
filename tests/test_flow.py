# ----------------------------------------------------------------------
# tests/test_flow.py
# Timing and routing reports of the logic's flow
# ----------------------------------------------------------------------

import re

import pytest

from flow.report import FlowError, parse_drc, parse_timing, routed_violations, worse_corner

from .conftest import CASES

ROUTED     = "[INFO DRT-0199]   Number of violations = {}.\n"
SLACK_LINE = re.compile(r"-?\d+\.\d+   slack \((?:MET|VIOLATED)\)")


def case(name):
    return (CASES / name).read_text()


def with_worst(part, slack):
    """Report part whose first path takes the slack and the others 100 ns more."""
    slacks = iter([slack])
    return SLACK_LINE.sub(lambda match: f"{next(slacks, slack + 100.0):.3f}   slack (MET)", part)


def with_slacks(text, setup, hold):
    """Report text with the given worst setup and hold slack."""
    setup_part, hold_part = text.split("== hold\n")
    return with_worst(setup_part, setup) + "== hold\n" + with_worst(hold_part, hold)


# ----------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------

def test_reads_both_corners():
    assert parse_timing(case("flow_timing_slow.rpt"), "slow") == {"setup": 2.202, "hold": 0.590}
    assert parse_timing(case("flow_timing_fast.rpt"), "fast") == {"setup": 3.740, "hold": 0.112}


@pytest.mark.parametrize("slow, fast, setup, hold", [
    ((1.0, 0.5), (2.0, 0.6), (1.0, "slow"), (0.5, "slow")),
    ((2.0, 0.6), (1.0, 0.5), (1.0, "fast"), (0.5, "fast")),
    ((1.0, 0.6), (2.0, 0.5), (1.0, "slow"), (0.5, "fast")),
    ((2.0, 0.5), (1.0, 0.6), (1.0, "fast"), (0.5, "slow")),
])
def test_worse_corner_in_either_order(slow, fast, setup, hold):
    slacks = {"slow": parse_timing(with_slacks(case("flow_timing_slow.rpt"), *slow), "slow"),
              "fast": parse_timing(with_slacks(case("flow_timing_fast.rpt"), *fast), "fast")}
    worse = worse_corner(slacks)
    assert worse["setup"] == setup
    assert worse["hold"] == hold


def test_violated_slack_is_read():
    text = case("flow_timing_slow.rpt").replace("2.202   slack (MET)", "-0.040   slack (VIOLATED)")
    assert parse_timing(text, "slow")["setup"] == -0.040


def test_truncated_timing_report_fails():
    with pytest.raises(FlowError, match="truncated"):
        parse_timing(case("flow_timing_truncated.rpt"), "slow")


def test_path_without_slack_fails():
    text = case("flow_timing_slow.rpt").replace("0.590   slack (MET)", "")
    with pytest.raises(FlowError, match="paths but"):
        parse_timing(text, "slow")


def test_garbled_slack_fails():
    text = case("flow_timing_slow.rpt").replace("2.202   slack (MET)", "2.2O2   slack (MET)")
    with pytest.raises(FlowError, match="unparsed slack line"):
        parse_timing(text, "slow")


def test_wrong_corner_fails():
    with pytest.raises(FlowError, match="not of the slow corner"):
        parse_timing(case("flow_timing_fast.rpt"), "slow")


def test_missing_corner_fails():
    with pytest.raises(FlowError, match="no timing of corner fast"):
        worse_corner({"slow": {"setup": 1.0, "hold": 0.5}})


def test_unconstrained_endpoint_fails():
    text = case("flow_timing_slow.rpt").replace(
        "== unconstrained\n", "== unconstrained\nWarning: There is 1 unconstrained endpoint.\n")
    with pytest.raises(FlowError, match="unconstrained endpoints"):
        parse_timing(text, "slow")


# ----------------------------------------------------------------------
# Routing check
# ----------------------------------------------------------------------

def test_counts_drc_entries():
    assert parse_drc(case("flow_drc_ten.rpt")) == 10
    assert routed_violations(case("flow_drc_ten.rpt"), ROUTED.format(10)) == 10


def test_clean_route_reads_zero():
    assert routed_violations("", ROUTED.format(3) + ROUTED.format(0)) == 0


def test_truncated_drc_report_fails():
    with pytest.raises(FlowError, match="truncated"):
        parse_drc(case("flow_drc_truncated.rpt"))


def test_report_disagreeing_with_router_fails():
    with pytest.raises(FlowError, match="router counted"):
        routed_violations("", ROUTED.format(4))


def test_router_log_without_count_fails():
    with pytest.raises(FlowError, match="no count"):
        routed_violations("", "[INFO DRT-0198] Complete detail routing.\n")
