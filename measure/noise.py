# ----------------------------------------------------------------------
# measure/noise.py
# Integrated noise from .noise spectra
# ----------------------------------------------------------------------

import numpy as np

from .ac import MeasureError


def integrated_rms(freq, density, upper):
    """RMS of a noise density (per root hertz) from the first point to upper."""
    freq = np.real(np.asarray(freq, dtype=complex))
    density = np.abs(np.asarray(density, dtype=complex))
    if freq.size < 2 or freq.size != density.size:
        raise MeasureError("spectrum needs two or more points of equal length")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must rise")
    if not np.all(np.isfinite(density)):
        raise MeasureError("spectrum holds a value that is not finite")
    if not freq[0] < upper <= freq[-1]:
        raise MeasureError(f"{upper:g} Hz lies outside the spectrum")

    # Trapezoids in power, with the last one cut at the upper frequency.
    keep = freq < upper
    grid = np.append(freq[keep], upper)
    power = np.append(density[keep] ** 2, np.interp(upper, freq, density ** 2))
    return float(np.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(grid))))


def input_referred(output_rms, transimpedance):
    if transimpedance <= 0:
        raise MeasureError("transimpedance must be positive")
    return output_rms / transimpedance
