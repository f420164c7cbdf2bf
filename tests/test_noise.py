# ----------------------------------------------------------------------
# tests/test_noise.py
# Noise integration on spectra with known totals
# ----------------------------------------------------------------------

import numpy as np
import pytest

from measure.ac import MeasureError
from measure.noise import input_referred, integrated_rms


def test_white_noise():
    freq = np.logspace(3, 9, 601)
    density = np.full(freq.size, 10e-9)
    expected = 10e-9 * np.sqrt(300e6 - 1e3)
    assert integrated_rms(freq, density, 300e6) == pytest.approx(expected,
                                                                 rel=1e-3)


def test_single_pole_noise():
    freq = np.linspace(1, 10e9, 200001)
    corner = 100e6
    density = 1e-8 / np.sqrt(1 + (freq / corner) ** 2)
    expected = 1e-8 * np.sqrt(corner * np.arctan(300e6 / corner))
    assert integrated_rms(freq, density, 300e6) == pytest.approx(expected,
                                                                 rel=2e-3)


def test_input_referred():
    assert input_referred(600e-6, 12e3) == pytest.approx(50e-9)
    with pytest.raises(MeasureError):
        input_referred(1e-6, 0)


def test_limit_outside_spectrum_fails():
    freq = np.logspace(3, 8, 51)
    with pytest.raises(MeasureError):
        integrated_rms(freq, np.ones(51), 300e6)


def test_nan_fails():
    freq = np.logspace(3, 9, 61)
    density = np.ones(61)
    density[3] = np.nan
    with pytest.raises(MeasureError):
        integrated_rms(freq, density, 300e6)
