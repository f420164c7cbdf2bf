# ----------------------------------------------------------------------
# tests/test_offset.py
# Offset crossing, code and timing on known records
# ----------------------------------------------------------------------

import numpy as np
import pytest

from measure.ac import MeasureError
from measure.offset import (code_from_levels, crossing_time, first_rise,
                            offset_before, residual_or_bound)

BEGIN, END = 1e-6, 2e-6


def ramp_output(offset_ua, gain=60e3):
    """Output of a gain stage whose input is the ramp plus an offset."""
    time = np.linspace(0.9e-6, 2.1e-6, 12001)
    added = np.interp(time, [BEGIN, END], [-5e-6, 5e-6])
    return time, np.tanh(gain * (added + offset_ua * 1e-6) / 0.3) * 0.3


def ramp(time):
    return np.interp(time, [BEGIN, END], [-5e-6, 5e-6])


@pytest.mark.parametrize("offset_ua", [1.3, -1.3, 0.2, -4.0])
def test_residual_both_signs(offset_ua):
    time, values = ramp_output(offset_ua)
    value, beyond = residual_or_bound(time, values, ramp(time), BEGIN, END)
    assert not beyond
    assert value == pytest.approx(-offset_ua * 1e-6, abs=2e-9)


def test_no_crossing_fails():
    time, values = ramp_output(-6.0)
    with pytest.raises(MeasureError, match="never crosses"):
        crossing_time(time, values, BEGIN, END)


def test_already_positive_fails():
    time, values = ramp_output(6.0)
    with pytest.raises(MeasureError, match="already positive"):
        crossing_time(time, values, BEGIN, END)


def test_record_short_of_ramp_fails():
    time, values = ramp_output(0.0)
    with pytest.raises(MeasureError, match="does not cover"):
        residual_or_bound(time[:5000], values[:5000], ramp(time[:5000]),
                          BEGIN, END)


@pytest.mark.parametrize("offset_ua, bound", [(-6.0, 5e-6), (6.0, -5e-6)])
def test_beyond_ramp_gives_its_reach(offset_ua, bound):
    time, values = ramp_output(offset_ua)
    value, beyond = residual_or_bound(time, values, ramp(time), BEGIN, END)
    assert beyond
    assert value == pytest.approx(bound)


def test_offset_before_both_signs():
    assert offset_before(77, -0.1e-6) == pytest.approx(8.225e-6)
    assert offset_before(51, 0.1e-6) == pytest.approx(-8.225e-6)
    with pytest.raises(MeasureError):
        offset_before(128, 0.0)


def test_code_bit_order():
    assert code_from_levels([1.8, 0, 0, 0, 0, 0, 0], 0.9) == 1
    assert code_from_levels([0, 0, 0, 0, 0, 0, 1.8], 0.9) == 64
    assert code_from_levels([1.8, 0, 1.8, 1.8, 0, 0, 1.8], 0.9) == 77


def test_first_rise():
    time = np.linspace(0, 1e-6, 1001)
    values = np.where(time > 0.5e-6, 1.8, 0.0)
    assert first_rise(time, values, 0.9) == pytest.approx(0.5e-6, abs=1e-9)
    with pytest.raises(MeasureError):
        first_rise(time, np.zeros(1001), 0.9)
