# ----------------------------------------------------------------------
# tests/test_eye.py
# Eye and error count on records with known answers
# ----------------------------------------------------------------------

import numpy as np
import pytest

from measure.ac import MeasureError
from measure.eye import eye
from measure.prbs import prbs7

PERIOD = 4e-9


def record(bits, delay, levels, start=100e-9, rise=0.4e-9):
    """A waveform whose bit k holds levels[k] after a straight edge."""
    time = np.arange(0, start + (len(bits) + 4) * PERIOD, 20e-12)
    values = np.zeros(time.size)
    previous = 0.0
    for k, level in enumerate(levels):
        edge = start + k * PERIOD + delay
        share = np.clip((time - edge) / rise, 0, 1)
        window = (time >= edge) & (time < edge + PERIOD)
        values[window] = previous + (level - previous) * share[window]
        previous = level
    values[time >= start + len(bits) * PERIOD + delay] = previous
    return time, values


def test_clean_eye_height_and_delay():
    bits = prbs7(127)
    levels = [0.2 if bit else -0.2 for bit in bits]
    time, values = record(bits, 1.5e-9, levels)
    result = eye(time, values, bits, 100e-9, PERIOD, 3 * PERIOD)
    assert result.errors == 0
    assert result.height == pytest.approx(0.4, abs=1e-6)
    assert 1.9e-9 <= result.phase <= 5.5e-9


def test_worst_one_and_worst_zero_both_orders():
    bits = prbs7(127)
    for weak_one, weak_zero in ((5, 20), (20, 5)):
        levels = [0.2 if bit else -0.2 for bit in bits]
        ones = [k for k, bit in enumerate(bits) if bit]
        zeros = [k for k, bit in enumerate(bits) if not bit]
        levels[ones[weak_one]] = 0.05
        levels[zeros[weak_zero]] = -0.12
        time, values = record(bits, 1.0e-9, levels, rise=20e-12)
        result = eye(time, values, bits, 100e-9, PERIOD, 2 * PERIOD)
        assert result.height == pytest.approx(0.17, abs=1e-3)
        assert result.errors == 0


def test_inverted_data_is_all_errors():
    bits = prbs7(127)
    levels = [-0.2 if bit else 0.2 for bit in bits]
    time, values = record(bits, 1.0e-9, levels)
    result = eye(time, values, bits, 100e-9, PERIOD, 2 * PERIOD)
    assert result.height < 0
    assert result.errors > 50


def test_one_flipped_bit_is_one_error():
    bits = prbs7(127)
    levels = [0.2 if bit else -0.2 for bit in bits]
    levels[40] = -levels[40]
    time, values = record(bits, 1.0e-9, levels)
    result = eye(time, values, bits, 100e-9, PERIOD, 2 * PERIOD)
    assert result.errors == 1


def test_short_record_fails():
    bits = prbs7(127)
    levels = [0.2 if bit else -0.2 for bit in bits]
    time, values = record(bits, 1.0e-9, levels)
    keep = time < 300e-9
    with pytest.raises(MeasureError):
        eye(time[keep], values[keep], bits, 100e-9, PERIOD, 2 * PERIOD)


def test_constant_bits_fail():
    with pytest.raises(MeasureError):
        eye(np.arange(10.0), np.zeros(10), [1, 1, 1], 0, 1, 1)


def test_prbs7_period_and_balance():
    bits = prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
