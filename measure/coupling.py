# ----------------------------------------------------------------------
# measure/coupling.py
# Coupling into a resting channel at its decisions
# ----------------------------------------------------------------------

import numpy as np

from .ac import MeasureError

MIN_DECISIONS = 4
SLOPE_SPAN    = 0.5e-6
RAMP_MOVES    = 0.01


def falling_edges(time, clock, threshold, begin, end):
    """Times at which the clock falls through the threshold between begin and end."""
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if time.size != clock.size or time.size < 2:
        raise MeasureError("time and clock must match")
    if begin < time[0] or end > time[-1] or not begin < end:
        raise MeasureError("record does not cover the resting window")
    above = clock > threshold
    hits = np.nonzero(above[:-1] & ~above[1:])[0]
    edges = time[hits] + (time[hits + 1] - time[hits]) \
        * (clock[hits] - threshold) / (clock[hits] - clock[hits + 1])
    return edges[(edges > begin) & (edges < end)]


def ramp_moves(time, added):
    """Time at which the added current first leaves zero."""
    time = np.asarray(time, dtype=float)
    added = np.asarray(added, dtype=float)
    reach = np.abs(added).max()
    if time.size != added.size or reach == 0:
        raise MeasureError("the record holds no ramp")
    return float(time[np.argmax(np.abs(added) > RAMP_MOVES * reach)])


def ramp_slope(output, added, pick, crossing):
    """Least-squares slope of the output against the added current, in V/A,
    over the picked samples within SLOPE_SPAN of the crossing's current."""
    output = np.asarray(output, dtype=float)
    added = np.asarray(added, dtype=float)
    near = np.asarray(pick, dtype=bool) & (np.abs(added - crossing) <= SLOPE_SPAN)
    if near.sum() < 3:
        raise MeasureError("fewer than three samples near the ramp's crossing")
    slope = np.polyfit(added[near], output[near], 1)[0]
    if not slope > 0:
        raise MeasureError("the output does not rise with the added current")
    return float(slope)


def reading_slope(time, output, reading):
    """Mean slope of the rising and falling halves of a ramp reading.

    Each half crosses zero at its own added current, the residual plus or
    minus the lag, so each half's slope is taken about its own crossing.
    """
    if reading.beyond:
        raise MeasureError("the output does not cross zero on the ramp")
    time = np.asarray(time, dtype=float)
    rising = (time >= reading.begin) & (time <= reading.peak)
    falling = (time >= reading.peak) & (time <= reading.end)
    return (ramp_slope(output, reading.added, rising, reading.residual + reading.lag)
            + ramp_slope(output, reading.added, falling, reading.residual - reading.lag)) / 2


def coupling(time, output, instants, slope):
    """Largest deviation of the output from its mean at the instants, over the slope.

    The code is held, so every decision would see the same output without
    coupling, and the deviation referred to the input is in amperes.
    """
    instants = np.asarray(instants, dtype=float)
    if instants.size < MIN_DECISIONS:
        raise MeasureError(f"{instants.size} decisions at rest, fewer than "
                           f"{MIN_DECISIONS}")
    if not slope > 0:
        raise MeasureError("the slope must be positive")
    samples = np.interp(instants, np.asarray(time, dtype=float),
                        np.asarray(output, dtype=float))
    return float(np.abs(samples - samples.mean()).max() / slope)
