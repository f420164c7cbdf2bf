# ----------------------------------------------------------------------
# tests/test_flow.py
# Timing and routing reports of the logic's flow
# ----------------------------------------------------------------------

import re
import sys

import pytest

import flow.report as report
from flow.report import (FlowError, cell_count, most_violations, parse_drc, parse_timing,
                         routed_violations, worse_case)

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


def width_slacks(slow, fast):
    return {"slow": parse_timing(with_slacks(case("flow_timing_slow.rpt"), *slow), "slow"),
            "fast": parse_timing(with_slacks(case("flow_timing_fast.rpt"), *fast), "fast")}


def both_widths(one, two):
    return {(channels, corner): slacks[corner]
            for channels, slacks in ((1, one), (2, two)) for corner in ("slow", "fast")}


@pytest.mark.parametrize("slow, fast, setup, hold", [
    ((1.0, 0.5), (2.0, 0.6), (1.0, "slow"), (0.5, "slow")),
    ((2.0, 0.6), (1.0, 0.5), (1.0, "fast"), (0.5, "fast")),
    ((1.0, 0.6), (2.0, 0.5), (1.0, "slow"), (0.5, "fast")),
    ((2.0, 0.5), (1.0, 0.6), (1.0, "fast"), (0.5, "slow")),
])
def test_worse_corner_in_either_order(slow, fast, setup, hold):
    other = width_slacks((9.0, 9.0), (9.0, 9.0))
    worse = worse_case(both_widths(width_slacks(slow, fast), other))
    assert worse["setup"] == (setup[0], (1, setup[1]))
    assert worse["hold"] == (hold[0], (1, hold[1]))
    worse = worse_case(both_widths(other, width_slacks(slow, fast)))
    assert worse["setup"] == (setup[0], (2, setup[1]))
    assert worse["hold"] == (hold[0], (2, hold[1]))


@pytest.mark.parametrize("one, two, setup, hold", [
    (((1.0, 0.5), (3.0, 0.7)), ((2.0, 0.2), (4.0, 0.9)), (1.0, (1, "slow")), (0.2, (2, "slow"))),
    (((2.0, 0.2), (4.0, 0.9)), ((1.0, 0.5), (3.0, 0.7)), (1.0, (2, "slow")), (0.2, (1, "slow"))),
    (((3.0, 0.9), (2.5, 0.3)), ((2.0, 0.8), (4.0, 0.4)), (2.0, (2, "slow")), (0.3, (1, "fast"))),
    (((2.0, 0.8), (4.0, 0.4)), ((3.0, 0.9), (2.5, 0.3)), (2.0, (1, "slow")), (0.3, (2, "fast"))),
])
def test_worse_width_in_either_order(one, two, setup, hold):
    worse = worse_case(both_widths(width_slacks(*one), width_slacks(*two)))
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
    slacks = both_widths(width_slacks((1.0, 0.5), (1.0, 0.5)), width_slacks((1.0, 0.5), (1.0, 0.5)))
    del slacks[(2, "fast")]
    with pytest.raises(FlowError, match="no timing of fast of 2 channels"):
        worse_case(slacks)


def test_missing_width_fails():
    one = width_slacks((1.0, 0.5), (1.0, 0.5))
    with pytest.raises(FlowError, match="slow of 2 channels, fast of 2 channels"):
        worse_case({(1, corner): one[corner] for corner in ("slow", "fast")})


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


@pytest.mark.parametrize("counts", [{1: 0, 2: 10}, {1: 10, 2: 0}, {1: 10, 2: 3}, {1: 3, 2: 10}])
def test_more_violations_win_in_either_order(counts):
    assert most_violations(counts) == 10


def test_missing_width_of_routing_check_fails():
    with pytest.raises(FlowError, match="no routing check of width 2"):
        most_violations({1: 0})


def test_counts_cells_without_fill_and_tap():
    assert cell_count(case("flow_final_report.log")) == (1037 - 731 - 99, 1037)


def test_final_log_without_cell_report_fails():
    with pytest.raises(FlowError, match="no cell report"):
        cell_count("Report metrics stage 6, finish...\n")


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def fill_width(folder, slow, fast, violations, timing_slow="flow_timing_slow.rpt"):
    """Work folder of one width as flow/run.sh leaves it."""
    (folder / "timing").mkdir(parents=True)
    (folder / "timing" / "slow.rpt").write_text(with_slacks(case(timing_slow), *slow))
    (folder / "timing" / "fast.rpt").write_text(with_slacks(case("flow_timing_fast.rpt"), *fast))
    (folder / "reports" / report.STAGE).mkdir(parents=True)
    drc = case("flow_drc_ten.rpt") if violations else ""
    (folder / "reports" / report.STAGE / "5_route_drc.rpt").write_text(drc)
    (folder / "logs" / report.STAGE).mkdir(parents=True)
    (folder / "logs" / report.STAGE / "5_2_route.log").write_text(
        ROUTED.format(parse_drc(drc) if violations else 0))
    (folder / "logs" / report.STAGE / "6_report.log").write_text(case("flow_final_report.log"))
    (folder / "flow_time.txt").write_text("flow_seconds 180\n")


def command(monkeypatch, tmp_path, capsys, widths):
    def run_flows(work):
        for channels, figures in widths.items():
            fill_width(work / f"channels_{channels}", *figures)
    monkeypatch.setattr(report, "run_flows", run_flows)
    monkeypatch.setattr(sys, "argv", ["report", "--out", str(tmp_path)])
    code = report.main()
    captured = capsys.readouterr()
    return code, captured.out, captured.err


@pytest.mark.parametrize("one, two", [
    (((1.5, 0.4), (3.0, 0.2), False), ((2.5, 0.3), (1.8, 0.6), True)),
    (((2.5, 0.3), (1.8, 0.6), True), ((1.5, 0.4), (3.0, 0.2), False)),
])
def test_command_prints_the_worse_width(monkeypatch, tmp_path, capsys, one, two):
    code, out, _ = command(monkeypatch, tmp_path, capsys, {1: one, 2: two})
    assert code == 0
    assert out == "setup_slack_ns = 1.500\nhold_slack_ns = 0.200\nviolations = 10\n"


def test_command_fails_on_a_truncated_report(monkeypatch, tmp_path, capsys):
    code, out, err = command(monkeypatch, tmp_path, capsys, {
        1: ((1.5, 0.4), (3.0, 0.2), False),
        2: ((2.5, 0.3), (1.8, 0.6), False, "flow_timing_truncated.rpt")})
    assert code == 1
    assert out == ""
    assert "truncated" in err


def test_command_fails_on_a_missing_width(monkeypatch, tmp_path, capsys):
    code, out, err = command(monkeypatch, tmp_path, capsys, {1: ((1.5, 0.4), (3.0, 0.2), False)})
    assert code == 1
    assert out == ""
    assert "channels_2" in err
