# ----------------------------------------------------------------------
# measure/offset.py
# Offset from a ramp of added input current
# ----------------------------------------------------------------------

from typing import NamedTuple

import numpy as np

from .ac import MeasureError

UNIT_STEP = 0.625e-6


def _first_rise(v, scale):
    """scale at the first rise of v through zero, interpolated linearly."""
    if v[0] >= 0:
        raise MeasureError("output is already positive where the ramp starts")
    rising = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    if rising.size == 0:
        raise MeasureError("output never crosses zero during the ramp")
    k = rising[0]
    return float(scale[k] + (scale[k + 1] - scale[k]) * (-v[k]) / (v[k + 1] - v[k]))


def crossing_time(time, values, begin, end):
    """Time of the first rise of values through zero between begin and end."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size != values.size or time.size < 2:
        raise MeasureError("time and values must match")
    if begin < time[0] or end > time[-1]:
        raise MeasureError("record does not cover the ramp")
    window = (time >= begin) & (time <= end)
    return _first_rise(values[window], time[window])


def residual_or_bound(time, values, added, begin, end):
    """Added current at the zero crossing, or the ramp end it lies beyond.

    Returns the signed current and whether the output stayed on one side
    of zero over the whole ramp, in which case the residual is at least the
    ramp's reach and the value is that bound.
    """
    time = np.asarray(time, dtype=float)
    window = (time >= begin) & (time <= end)
    if begin < time[0] or end > time[-1] or window.sum() < 2:
        raise MeasureError("record does not cover the ramp")
    inside = np.asarray(values, dtype=float)[window]
    ramp = np.asarray(added, dtype=float)[window]
    if np.all(inside < 0):
        return float(ramp.max()), True
    if np.all(inside >= 0):
        return float(ramp.min()), True
    at = crossing_time(time, values, begin, end)
    return float(np.interp(at, time, added)), False


def settled_high(time, clock, threshold, settle):
    """Samples where the clock has been high for at least settle seconds."""
    time = np.asarray(time, dtype=float)
    high = np.asarray(clock, dtype=float) > threshold
    if time.size != high.size or time.size < 2:
        raise MeasureError("time and clock must match")
    keep = np.zeros(time.size, dtype=bool)
    since = None
    for k in range(time.size):
        if not high[k]:
            since = None
            continue
        if since is None:
            since = time[k]
        keep[k] = time[k] - since >= settle
    return keep


def crossing_current(time, values, added, begin, end, keep):
    """Added current at the first rise of values through zero, kept samples only.

    The ramp is linear, so the added current is interpolated between the
    last kept sample below zero and the first at or above it.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    added = np.asarray(added, dtype=float)
    keep = np.asarray(keep, dtype=bool)
    if not time.size == values.size == added.size == keep.size:
        raise MeasureError("time, values, added current and mask must match")
    if begin < time[0] or end > time[-1]:
        raise MeasureError("record does not cover the ramp")
    pick = keep & (time >= begin) & (time <= end)
    if pick.sum() < 2:
        raise MeasureError("fewer than two kept samples on the ramp")
    return _first_rise(values[pick], added[pick])


def offset_before(code, added):
    """Input-referred offset at mid code, from the end code and the residual.

    Code k sinks (k - 64) steps more from INP than from INN, and the added
    current that nulls the output is what the code left uncancelled.
    """
    if not 0 <= code <= 127:
        raise MeasureError(f"code {code} is out of range")
    return (code - 64) * UNIT_STEP - added


def code_from_levels(levels, threshold):
    code = 0
    for bit, level in enumerate(levels):
        code |= (1 if level > threshold else 0) << bit
    return code


def first_rise(time, values, threshold, after=0.0):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    above = (values > threshold) & (time >= after)
    hits = np.nonzero(above[1:] & ~above[:-1])[0]
    if hits.size == 0:
        raise MeasureError("signal never rises through its threshold")
    k = hits[0]
    return float(time[k] + (time[k + 1] - time[k])
                 * (threshold - values[k]) / (values[k + 1] - values[k]))


# ----------------------------------------------------------------------
# Search benches
# ----------------------------------------------------------------------

class Channel(NamedTuple):
    """Vector names of one channel's ramp, code and output."""
    added_p: str
    added_n: str
    code:    str
    outp:    str
    outn:    str


SINGLE = Channel("i(vaddp)", "i(vaddn)", "code{bit}", "outp", "outn")


def channel(letter):
    """Names of channel A or B in the two-channel benches."""
    suffix = letter.lower()
    return Channel(f"i(vaddp_{suffix})", f"i(vaddn_{suffix})",
                   f"code_{suffix}{{bit}}", f"outp_{suffix}", f"outn_{suffix}")


class RampReading(NamedTuple):
    added:    np.ndarray
    begin:    float
    peak:     float
    end:      float
    code:     int
    residual: float
    beyond:   bool
    lag:      float


def falling_residual(time, values, added, begin, end):
    """residual_or_bound on a falling ramp, by turning both signs over."""
    value, beyond = residual_or_bound(time, -np.asarray(values, dtype=float),
                                      -np.asarray(added, dtype=float), begin, end)
    return -value, beyond


def ramp_reading(record, half, after, what, names=SINGLE):
    """Added-current ramp of a search bench, the code held and the residual.

    The ramp rises from its lowest current to its highest and falls back.
    The output crosses zero late on both halves by the same delay, so the
    mean of the two crossings is the residual and half their difference is
    the lag. The ramp must start after the time given, the enable or the
    end of the search, which is named in the error.
    """
    time = record.scale.real
    added = (record[names.added_p] - record[names.added_n]).real
    # ends within a millionth of the span, so rounding cannot reorder them
    low, high = added.min(), added.max()
    tolerance = 1e-6 * (high - low)
    first = int(np.argmax(added <= low + tolerance))
    top = int(np.argmax(added >= high - tolerance))
    last = top + int(np.argmax(added[top:] <= low + tolerance))
    begin, peak, end = time[first], time[top], time[last]
    if not after < begin:
        raise MeasureError(f"the ramp does not follow the {what}")
    if not begin < peak < end:
        raise MeasureError("the ramp does not rise and fall back")
    levels = [np.interp(begin, time, record[names.code.format(bit=bit)].real)
              for bit in range(7)]
    output = (record[names.outp] - record[names.outn]).real
    rising, rising_beyond = residual_or_bound(time, output, added, begin, peak)
    falling, falling_beyond = falling_residual(time, output, added, peak, end)
    return RampReading(added, begin, peak, end, code_from_levels(levels, half),
                       (rising + falling) / 2, rising_beyond or falling_beyond,
                       (rising - falling) / 2)


def larger_residual(residuals):
    """Magnitude of the largest of the channels' signed residuals."""
    residuals = np.asarray(residuals, dtype=float)
    if residuals.size == 0 or not np.all(np.isfinite(residuals)):
        raise MeasureError("residuals must be finite numbers, one a channel")
    return float(np.abs(residuals).max())
