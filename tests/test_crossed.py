# ----------------------------------------------------------------------
# tests/test_crossed.py
# Crossed-corner table from signoff's printed lines
# ----------------------------------------------------------------------

import pytest

from measure.crossed import CrossedError, corner_rows, read_output

from .conftest import CASES

ROWS = {"transimpedance", "bandwidth", "residual_offset"}


@pytest.fixture
def output():
    return (CASES / "crossed_output.txt").read_text()


def test_figures_and_verdicts(output):
    worst, failed = read_output(output, "fs_hot", ROWS)
    assert worst["bw_mhz"] == pytest.approx(238.2)
    assert worst["in_rms_na"] == pytest.approx(61.2)
    assert worst["eye_mv"] == pytest.approx(701.2)
    assert failed == []


def test_worst_residual_in_both_orders(output):
    lines = output.splitlines()
    first = [k for k, line in enumerate(lines) if line.startswith("cal ")]
    swapped = list(lines)
    swapped[first[0]], swapped[first[1]] = lines[first[1]], lines[first[0]]
    for text in (output, "\n".join(swapped)):
        worst, _ = read_output(text, "fs_hot", ROWS)
        assert worst["residual_ua"] == pytest.approx(0.5673)


def test_stretch_row_is_not_a_failure(output):
    _, failed = read_output(output, "fs_hot", ROWS)
    assert "bandwidth_typical" not in failed


def test_missed_row_and_failed_bench(output):
    text = output.replace("row bandwidth, met", "row bandwidth, missed")
    text = text.replace("powerup fs_hot: settle_ns=7",
                        "powerup fs_hot: ngspice: Error: Transient op failed")
    worst, failed = read_output(text, "fs_hot", ROWS)
    assert failed == ["bandwidth", "powerup run"]
    assert worst["settle_ns"] is None


def test_truncated_or_garbled_output_fails(output):
    with pytest.raises(CrossedError, match="printed no"):
        read_output(output.replace("tia_noise", "tia_nosie"), "fs_hot", ROWS)
    with pytest.raises(CrossedError, match="judged no row"):
        text = "\n".join(line for line in output.splitlines()
                         if not line.startswith("row "))
        read_output(text, "fs_hot", ROWS)
    with pytest.raises(CrossedError, match="corner"):
        read_output(output, "sf_hot", ROWS)


def test_corner_rows_leave_out_typical_and_stretch():
    rows = corner_rows()
    assert "bandwidth" in rows and "residual_offset_mismatch" in rows
    assert not rows & {"function_typical", "supply_current", "bandwidth_typical",
                       "sensitivity", "logic_bench"}
