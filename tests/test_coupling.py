# ----------------------------------------------------------------------
# tests/test_coupling.py
# Decision instants, ramp slope and coupling on known records
# ----------------------------------------------------------------------

import numpy as np
import pytest

from measure.ac import MeasureError
from measure.coupling import (coupling, falling_edges, ramp_moves,
                              ramp_slope, reading_slope)
from measure.offset import channel, ramp_reading

GAIN = 60e3


def clock_record(duty=0.3):
    """20 MHz clock from 0 to 1.8 V, high for duty of each period from 25 ns."""
    time = np.linspace(0, 500e-9, 50001)
    high = ((time - 25e-9) % 50e-9) < duty * 50e-9
    return time, np.where(high & (time >= 25e-9), 1.8, 0.0)


def test_falling_edges_not_rising():
    time, clock = clock_record()
    edges = falling_edges(time, clock, 0.9, 100e-9, 300e-9)
    # high from 25 ns + 50 k ns for 15 ns, so each fall is at 40 ns + 50 k ns
    assert edges == pytest.approx([140e-9, 190e-9, 240e-9, 290e-9], abs=20e-12)


def test_falling_edges_outside_the_record_fail():
    time, clock = clock_record()
    with pytest.raises(MeasureError, match="does not cover"):
        falling_edges(time, clock, 0.9, 100e-9, 600e-9)
    with pytest.raises(MeasureError, match="must match"):
        falling_edges(time[:-1], clock, 0.9, 100e-9, 300e-9)


def test_ramp_moves():
    time = np.linspace(0, 1e-6, 10001)
    added = np.interp(time, [0, 600e-9, 610e-9, 1e-6], [0, 0, -2.5e-6, 2.5e-6])
    assert ramp_moves(time, added) == pytest.approx(600.1e-9, abs=0.2e-9)
    with pytest.raises(MeasureError, match="no ramp"):
        ramp_moves(time, np.zeros(time.size))


# ----------------------------------------------------------------------
# Slope of the output against the added current
# ----------------------------------------------------------------------

def limited(added, offset, gain=GAIN, swing=0.3):
    return np.tanh(gain * (added + offset) / swing) * swing


@pytest.mark.parametrize("gain", [30e3, 60e3])
def test_slope_at_the_crossing(gain):
    added = np.linspace(-2.5e-6, 2.5e-6, 2001)
    output = limited(added, -0.4e-6, gain)
    slope = ramp_slope(output, added, np.ones(added.size, dtype=bool), 0.4e-6)
    assert slope == pytest.approx(gain, rel=0.05)


def test_slope_of_a_falling_output_fails():
    added = np.linspace(-2.5e-6, 2.5e-6, 2001)
    with pytest.raises(MeasureError, match="does not rise"):
        ramp_slope(-limited(added, 0.0), added, np.ones(added.size, dtype=bool), 0.0)
    with pytest.raises(MeasureError, match="fewer than three"):
        ramp_slope(limited(added, 0.0), added, np.zeros(added.size, dtype=bool), 0.0)


class Record:
    def __init__(self, time, vectors):
        self.scale = time
        self.vectors = vectors

    def __getitem__(self, name):
        return self.vectors[name]


def channel_a_record(offset_ua, delay=2e-9):
    """Channel A's triangle ramp from 600 ns, and its output late by delay."""
    time = np.linspace(0, 1.2e-6, 24001)
    corners = [0, 600e-9, 610e-9, 735e-9, 860e-9, 1.2e-6]
    levels = [0, 0, -2.5e-6, 2.5e-6, -2.5e-6, -2.5e-6]
    added = np.interp(time, corners, levels)
    output = limited(np.interp(time - delay, corners, levels), offset_ua * 1e-6)
    vectors = {"i(vaddp_a)": added / 2, "i(vaddn_a)": -added / 2,
               "outp_a": output / 2, "outn_a": -output / 2}
    for bit in range(7):
        vectors[f"code_a{bit}"] = np.full(time.size, 1.8 * ((77 >> bit) & 1))
    return Record(time, vectors), output


@pytest.mark.parametrize("offset_ua", [0.3, -0.3])
def test_reading_slope_both_halves(offset_ua):
    record, output = channel_a_record(offset_ua)
    reading = ramp_reading(record, 0.9, 500e-9, "search", channel("a"))
    assert reading.residual == pytest.approx(-offset_ua * 1e-6, abs=5e-9)
    assert reading_slope(record.scale, output, reading) == pytest.approx(GAIN, rel=0.05)


def test_reading_beyond_the_ramp_has_no_slope():
    record, output = channel_a_record(4.0)
    reading = ramp_reading(record, 0.9, 500e-9, "search", channel("a"))
    with pytest.raises(MeasureError, match="does not cross"):
        reading_slope(record.scale, output, reading)


# ----------------------------------------------------------------------
# Coupling at the decisions
# ----------------------------------------------------------------------

def resting_output(bumps):
    """12 mV at rest, with a bump of the given volts at each listed instant."""
    time = np.linspace(0, 400e-9, 4001)
    output = np.full(time.size, 12e-3)
    for at, bump in bumps:
        output += bump * np.exp(-((time - at) / 2e-9) ** 2)
    return time, output


INSTANTS = [100e-9, 150e-9, 200e-9, 250e-9, 300e-9]


@pytest.mark.parametrize("bump", [15e-3, -15e-3])
def test_coupling_known_answer_both_signs(bump):
    # one of five decisions 15 mV off: 12 mV from the mean, 0.2 uA at 60 mV/uA
    time, output = resting_output([(200e-9, bump)])
    assert coupling(time, output, INSTANTS, GAIN) == pytest.approx(0.2e-6, rel=1e-3)


def test_coupling_takes_the_larger_deviation_in_both_orders():
    for first, second in ((6e-3, -20e-3), (-20e-3, 6e-3)):
        time, output = resting_output([(150e-9, first), (250e-9, second)])
        samples = np.array([0, first, 0, second, 0])
        expected = np.abs(samples - samples.mean()).max() / GAIN
        assert coupling(time, output, INSTANTS, GAIN) == pytest.approx(expected, rel=1e-3)
        assert expected == pytest.approx(17.2e-3 / GAIN)


def test_coupling_between_decisions_is_not_seen():
    time, output = resting_output([(175e-9, 50e-3)])
    assert coupling(time, output, INSTANTS, GAIN) < 1e-9


def test_coupling_needs_four_decisions_and_a_slope():
    time, output = resting_output([])
    with pytest.raises(MeasureError, match="fewer than 4"):
        coupling(time, output, INSTANTS[:3], GAIN)
    with pytest.raises(MeasureError, match="positive"):
        coupling(time, output, INSTANTS, 0.0)
