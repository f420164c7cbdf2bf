# ----------------------------------------------------------------------
# tests/test_logic.py
# Output parser of the logic bench and reset test
# ----------------------------------------------------------------------

import pytest

from measure.logic import LogicError, parse_output

from .conftest import CASES

BENCH = ("failures", "cal_sar_bench complete")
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
    assert figures == {"unknown_outputs": 0}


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
