# ----------------------------------------------------------------------
# tests/test_offset.py
# Offset crossing, code and timing on known records
# ----------------------------------------------------------------------

import numpy as np
import pytest

from measure.ac import MeasureError
from measure.offset import (channel, code_from_levels, crossing_current,
                            crossing_time, first_rise, larger_residual,
                            offset_before, ramp_reading, residual_or_bound,
                            settled_high)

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


# ----------------------------------------------------------------------
# Comparator offset from the preamp output
# ----------------------------------------------------------------------

def clocked_preamp(offset_ua, kick=0.2):
    """A 20 MHz clock and a preamp output with kickback while it is low."""
    time = np.linspace(0.9e-6, 2.1e-6, 24001)
    clock = np.where((time % 50e-9) < 25e-9, 1.8, 0.0)
    preamp = 3.3 * 60e3 * (ramp(time) + offset_ua * 1e-6)
    preamp = np.where(clock > 0.9, preamp, preamp + kick)
    return time, clock, preamp


def test_settled_high_skips_edges():
    time = np.arange(100) * 1e-9
    clock = np.where(np.arange(100) % 50 < 25, 1.8, 0.0)
    keep = settled_high(time, clock, 0.9, 4.5e-9)
    assert not keep[0:5].any()
    assert keep[5:25].all()
    assert not keep[25:55].any()
    assert keep[55:75].all()


@pytest.mark.parametrize("offset_ua", [0.35, -0.35, 0.05, -2.0])
def test_preamp_crossing_both_signs(offset_ua):
    time, clock, preamp = clocked_preamp(offset_ua)
    keep = settled_high(time, clock, 0.9, 5e-9)
    trip = crossing_current(time, preamp, ramp(time), BEGIN, END, keep)
    assert trip == pytest.approx(-offset_ua * 1e-6, abs=5e-9)


def test_kickback_alone_would_read_wrong():
    time, clock, preamp = clocked_preamp(0.35, kick=0.5)
    every = np.ones(time.size, dtype=bool)
    wrong = crossing_current(time, preamp, ramp(time), BEGIN, END, every)
    keep = settled_high(time, clock, 0.9, 5e-9)
    right = crossing_current(time, preamp, ramp(time), BEGIN, END, keep)
    assert right == pytest.approx(-0.35e-6, abs=5e-9)
    assert abs(wrong - right) > 0.2e-6


def test_preamp_crossing_fails_on_bad_input():
    time, clock, preamp = clocked_preamp(0.35)
    keep = settled_high(time, clock, 0.9, 5e-9)
    with pytest.raises(MeasureError, match="never cross"):
        crossing_current(time, preamp - 10, ramp(time), BEGIN, END, keep)
    with pytest.raises(MeasureError, match="must match"):
        crossing_current(time[:-5], preamp, ramp(time), BEGIN, END, keep)
    with pytest.raises(MeasureError, match="does not cover"):
        cut = time < 1.5e-6
        crossing_current(time[cut], preamp[cut], ramp(time)[cut], BEGIN, END,
                         keep[cut])
    with pytest.raises(MeasureError, match="fewer than two"):
        crossing_current(time, preamp, ramp(time), BEGIN, END,
                         np.zeros(time.size, dtype=bool))


# ----------------------------------------------------------------------
# Rising and falling ramp of a search bench
# ----------------------------------------------------------------------

class Record:
    """The few vectors of a search bench's transient that ramp_reading reads."""

    def __init__(self, time, vectors):
        self.scale = time
        self.vectors = vectors

    def __getitem__(self, name):
        return self.vectors[name]


def triangle_record(offset_ua, delay, code=77, falls=True):
    """Triangle of added current from -5 uA to +5 uA and back, and an output
    that follows input plus offset late by delay."""
    time = np.linspace(0, 1.3e-6, 26001)
    corners = [0, 710e-9, 720e-9, 970e-9, 1220e-9, 1.3e-6]
    levels = [0, 0, -5e-6, 5e-6, -5e-6 if falls else 5e-6, -5e-6 if falls else 5e-6]
    added = np.interp(time, corners, levels)
    late = np.interp(time - delay, corners, levels)
    output = np.tanh(60e3 * (late + offset_ua * 1e-6) / 0.3) * 0.3
    vectors = {"i(vaddp)": added / 2, "i(vaddn)": -added / 2,
               "outp": output / 2, "outn": -output / 2}
    for bit in range(7):
        vectors[f"code{bit}"] = np.full(time.size, 1.8 * ((code >> bit) & 1))
    return Record(time, vectors)


@pytest.mark.parametrize("offset_ua", [0.6, -0.6, 1.9, -3.0])
def test_triangle_cancels_the_delay(offset_ua):
    # 2 ns late on a ramp of 0.04 uA/ns reads 0.08 uA off on each half
    reading = ramp_reading(triangle_record(offset_ua, 2e-9), 0.9, 500e-9, "search")
    assert not reading.beyond
    assert reading.residual == pytest.approx(-offset_ua * 1e-6, abs=3e-9)
    assert reading.lag == pytest.approx(0.08e-6, abs=3e-9)
    assert reading.code == 77


def test_triangle_beyond_its_reach():
    reading = ramp_reading(triangle_record(7.0, 2e-9), 0.9, 500e-9, "search")
    assert reading.beyond
    assert reading.residual == pytest.approx(-5e-6)


def test_ramp_that_never_falls_back_fails():
    with pytest.raises(MeasureError, match="rise and fall"):
        ramp_reading(triangle_record(0.5, 2e-9, falls=False), 0.9, 500e-9, "search")


def test_ramp_before_the_search_ends_fails():
    with pytest.raises(MeasureError, match="does not follow the search"):
        ramp_reading(triangle_record(0.5, 2e-9), 0.9, 800e-9, "search")


# ----------------------------------------------------------------------
# Two channels
# ----------------------------------------------------------------------

def renamed(record, letter):
    """The same record under one channel's names of the two-channel benches."""
    names = {"i(vaddp)": f"i(vaddp_{letter})", "i(vaddn)": f"i(vaddn_{letter})",
             "outp": f"outp_{letter}", "outn": f"outn_{letter}"}
    names.update({f"code{bit}": f"code_{letter}{bit}" for bit in range(7)})
    return Record(record.scale, {names[name]: values
                                 for name, values in record.vectors.items()})


def test_channel_names_read_their_own_ramp():
    vectors = renamed(triangle_record(0.6, 2e-9, code=77), "a").vectors
    vectors.update(renamed(triangle_record(-1.1, 2e-9, code=51), "b").vectors)
    record = Record(triangle_record(0.0, 0.0).scale, vectors)
    a = ramp_reading(record, 0.9, 500e-9, "search", channel("a"))
    b = ramp_reading(record, 0.9, 500e-9, "search", channel("B"))
    assert (a.code, b.code) == (77, 51)
    assert a.residual == pytest.approx(-0.6e-6, abs=3e-9)
    assert b.residual == pytest.approx(1.1e-6, abs=3e-9)
    with pytest.raises(KeyError):
        ramp_reading(record, 0.9, 500e-9, "search")


@pytest.mark.parametrize("residuals", [[0.4e-6, -1.3e-6], [-1.3e-6, 0.4e-6]])
def test_larger_residual_both_orders(residuals):
    assert larger_residual(residuals) == pytest.approx(1.3e-6)


def test_larger_residual_fails_on_bad_input():
    with pytest.raises(MeasureError):
        larger_residual([])
    with pytest.raises(MeasureError):
        larger_residual([0.4e-6, float("nan")])
