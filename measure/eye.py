# ----------------------------------------------------------------------
# measure/eye.py
# Eye opening and bit errors of a data record
# ----------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from .ac import MeasureError


@dataclass
class Eye:
    height: float
    errors: int
    phase: float
    bits: int


def sample(time, values, instants):
    time = np.asarray(time, dtype=float)
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasureError("record does not cover every sampling instant")
    return np.interp(instants, time, np.asarray(values, dtype=float))


def eye(time, values, bits, start, period, latest, steps=80):
    """Inner eye and errors at the phase with the widest vertical opening.

    Bit k is sent from start + k period; it is looked for at every phase
    from zero to the latest delay, and the phase with the largest inner
    opening is the eye centre.
    """
    bits = np.asarray(bits, dtype=int)
    if bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("bits must be a non-empty list of 0 and 1")
    if bits.min() == bits.max():
        raise MeasureError("an eye needs both ones and zeros")
    time = np.asarray(time, dtype=float)
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("time must rise")

    best = None
    for phase in np.linspace(0, latest, steps + 1):
        instants = start + np.arange(bits.size) * period + phase
        if instants[-1] > time[-1]:
            break
        values_at = sample(time, values, instants)
        height = values_at[bits == 1].min() - values_at[bits == 0].max()
        errors = int(np.sum((values_at > 0) != (bits == 1)))
        if best is None or height > best.height:
            best = Eye(float(height), errors, float(phase), int(bits.size))
    if best is None:
        raise MeasureError("record ends before the last bit")
    return best
