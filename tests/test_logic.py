# ----------------------------------------------------------------------
# tests/test_logic.py
# Output parser of the logic bench and reset test
# ----------------------------------------------------------------------

import sys

import pytest

import measure.logic as logic
from measure.logic import LogicError, check_parameters, parse_output, total

from .conftest import CASES

BENCH = ("failures", "cal_sar_bench complete")
DUAL  = ("failures", "cal_sar_dual_bench complete")
RESET = ("unknown_outputs", "cal_sar_reset complete")


def case(name):
    return (CASES / name).read_text()


def test_good_bench_output():
    figures, failures = parse_output(case("logic_bench_good.txt"), *BENCH)
    assert figures == {"search_edges": 10, "failures": 0}
    assert failures == []


def test_failure_lines_are_counted():
    figures, failures = parse_output(case("logic_bench_failing.txt"), *BENCH)
    assert figures["failures"] == 2
    assert len(failures) == 2


def test_good_reset_output():
    figures, _ = parse_output(case("logic_reset_good.txt"), *RESET)
    assert figures == {"channels": 1, "unknown_outputs": 0}


def test_good_dual_output():
    figures, failures = parse_output(case("logic_dual_good.txt"), *DUAL)
    assert figures == {"lone_search_edges": 10, "joint_search_edges": 10,
                       "held_search_edges": 17, "failures": 0}
    assert failures == []


def test_dual_failure_lines_are_counted():
    figures, failures = parse_output(case("logic_dual_failing.txt"), *DUAL)
    assert figures["failures"] == 3
    assert len(failures) == 3


def test_dual_bench_stopped_by_its_watchdog_fails():
    with pytest.raises(LogicError, match="no completion line"):
        parse_output(case("logic_dual_watchdog.txt"), *DUAL)


def test_single_bench_output_is_not_the_dual_bench():
    with pytest.raises(LogicError, match="no completion line"):
        parse_output(case("logic_bench_good.txt"), *DUAL)


def test_missing_completion_line_fails():
    with pytest.raises(LogicError, match="no completion line"):
        parse_output(case("logic_bench_no_completion.txt"), *BENCH)


def test_garbled_figure_fails():
    with pytest.raises(LogicError, match="not a whole number"):
        parse_output(case("logic_bench_garbled.txt"), *BENCH)


def test_missing_figure_fails():
    with pytest.raises(LogicError, match="no figure failures"):
        parse_output(case("logic_reset_good.txt").replace("cal_sar_reset", "cal_sar_bench"),
                     *BENCH)


def test_count_disagreeing_with_lines_fails():
    text = case("logic_bench_failing.txt").replace("failures = 2", "failures = 0")
    with pytest.raises(LogicError, match="failure lines"):
        parse_output(text, *BENCH)


def test_stray_line_fails():
    text = "VCD info: dumping\n" + case("logic_bench_good.txt")
    with pytest.raises(LogicError, match="unparsed line"):
        parse_output(text, *BENCH)


# ----------------------------------------------------------------------
# Parameters and sums
# ----------------------------------------------------------------------

def test_reset_width_is_checked():
    figures, _ = parse_output(case("logic_reset_two_unknown.txt"), *RESET)
    check_parameters(figures, {"CHANNELS": 2})
    with pytest.raises(LogicError, match="CHANNELS = 2, expected 1"):
        check_parameters(figures, {"CHANNELS": 1})


def test_reset_without_width_fails():
    figures, _ = parse_output(case("logic_reset_good.txt").replace("channels = 1\n", ""), *RESET)
    with pytest.raises(LogicError, match="does not print its parameter CHANNELS"):
        check_parameters(figures, {"CHANNELS": 1})


@pytest.mark.parametrize("results", [
    [("failures", 2), ("failures", 5), ("unknown_outputs", 0), ("unknown_outputs", 3)],
    [("unknown_outputs", 3), ("failures", 5), ("unknown_outputs", 0), ("failures", 2)],
])
def test_figures_are_summed_in_either_order(results):
    assert total(results) == {"failures": 7, "unknown_outputs": 3}


def test_sum_without_a_figure_fails():
    with pytest.raises(LogicError, match="no run gives unknown_outputs"):
        total([("failures", 0), ("failures", 0)])


def test_unknown_figure_fails():
    with pytest.raises(LogicError, match="unknown figure"):
        total([("failures", 0), ("unknown_outputs", 0), ("search_edges", 10)])


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def outputs_of(mapping):
    """Stands in for run_bench with the given output of each run."""
    def run(name, top, parameters, out):
        return case(mapping[name])
    return run


def command(monkeypatch, tmp_path, capsys, mapping):
    monkeypatch.setattr(logic, "run_bench", outputs_of(mapping))
    monkeypatch.setattr(logic.shutil, "which", lambda tool: "/usr/bin/" + tool)
    monkeypatch.setattr(sys, "argv", ["logic", "--out", str(tmp_path)])
    code = logic.main()
    return code, capsys.readouterr().out


@pytest.mark.parametrize("single, dual, failures", [
    ("logic_bench_failing.txt", "logic_dual_good.txt", 2),
    ("logic_bench_good.txt", "logic_dual_failing.txt", 3),
    ("logic_bench_failing.txt", "logic_dual_failing.txt", 5),
])
def test_command_sums_both_benches(monkeypatch, tmp_path, capsys, single, dual, failures):
    code, out = command(monkeypatch, tmp_path, capsys, {
        "cal_sar_bench": single, "cal_sar_dual_bench": dual,
        "cal_sar_reset_1": "logic_reset_good.txt",
        "cal_sar_reset_2": "logic_reset_two_unknown.txt"})
    assert code == 0
    assert out == f"failures = {failures}\nunknown_outputs = 3\n"


def test_command_fails_on_a_bench_that_does_not_complete(monkeypatch, tmp_path, capsys):
    code, out = command(monkeypatch, tmp_path, capsys, {
        "cal_sar_bench": "logic_bench_good.txt", "cal_sar_dual_bench": "logic_dual_watchdog.txt",
        "cal_sar_reset_1": "logic_reset_good.txt",
        "cal_sar_reset_2": "logic_reset_two_unknown.txt"})
    assert code == 1
    assert out == ""


def test_command_fails_on_a_garbled_bench(monkeypatch, tmp_path, capsys):
    code, out = command(monkeypatch, tmp_path, capsys, {
        "cal_sar_bench": "logic_bench_garbled.txt", "cal_sar_dual_bench": "logic_dual_good.txt",
        "cal_sar_reset_1": "logic_reset_good.txt",
        "cal_sar_reset_2": "logic_reset_two_unknown.txt"})
    assert code == 1
    assert out == ""


def test_command_fails_on_a_reset_of_the_wrong_width(monkeypatch, tmp_path, capsys):
    code, out = command(monkeypatch, tmp_path, capsys, {
        "cal_sar_bench": "logic_bench_good.txt", "cal_sar_dual_bench": "logic_dual_good.txt",
        "cal_sar_reset_1": "logic_reset_good.txt", "cal_sar_reset_2": "logic_reset_good.txt"})
    assert code == 1
    assert out == ""


def test_command_fails_on_a_missing_bench(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(logic, "BENCHES", logic.BENCHES + [
        ("cal_sar_missing", "cal_sar_missing", {}, "failures", "cal_sar_missing complete")])
    monkeypatch.setattr(sys, "argv", ["logic", "--out", str(tmp_path)])
    assert logic.main() == 1
    assert capsys.readouterr().out == ""
