# ----------------------------------------------------------------------
# measure/sleep.py
# Power-down figures from transient waveforms
# ----------------------------------------------------------------------

import numpy as np

from .ac import MeasureError


def _check(time, waves):
    time = np.asarray(time, dtype=float)
    if time.size < 2:
        raise MeasureError("fewer than two samples")
    for name, wave in waves.items():
        if np.asarray(wave).size != time.size:
            raise MeasureError(f"{name} and time must match")
    return time


def excursion(time, supply, waves):
    """Largest excursion of any wave above the supply or below ground, in
    volts, and the name of the wave that makes it."""
    _check(time, dict(waves, supply=supply))
    if not waves:
        raise MeasureError("no node to check")
    supply = np.asarray(supply, dtype=float)
    worst, where = None, None
    for name, wave in waves.items():
        wave = np.asarray(wave, dtype=float)
        beyond = max(float(np.max(wave - supply)), float(np.max(-wave)))
        if worst is None or beyond > worst:
            worst, where = beyond, name
    return worst, where


def macro_nets(names, pins, instance):
    """Voltage vectors of a macro in a record: its pins and every node
    inside the instance. Nodes named with # are the simulator's own nodes
    inside device models, not nets."""
    inside = f"v({instance}."
    nets = [name for name in names
            if "#" not in name and (name.startswith(inside) or name[2:-1] in pins)]
    for pin in pins:
        if f"v({pin})" not in names:
            raise MeasureError(f"the record has no pin {pin}")
    return nets


def rail_excursion(record, pins, instance):
    """Largest excursion beyond the macro's VDD or VSS (ground) over all of
    its nets, in volts, and the net that makes it."""
    if "v(vdd)" not in record.names:
        raise MeasureError("the record has no VDD")
    nets = macro_nets(record.names, pins, instance)
    waves = {name[2:-1]: record.data[name].real for name in nets}
    return excursion(record.scale.real, record.data["v(vdd)"].real, waves)


def settled_after(time, waves, targets, start, band, end=None):
    """Time after start from which every wave stays within band of its
    target up to end, the last sample unless given. A wave still outside
    at the last sample before end has not settled."""
    time = _check(time, waves)
    if not time[0] <= start <= time[-1]:
        raise MeasureError("the record does not cover the start")
    if end is None:
        end = time[-1]
    if not start < end <= time[-1]:
        raise MeasureError("the record does not cover the end")
    window = (time >= start) & (time <= end)
    last = np.nonzero(window)[0][-1]
    latest = start
    for name, wave in waves.items():
        if name not in targets:
            raise MeasureError(f"{name} has no operating point")
        outside = np.nonzero((np.abs(np.asarray(wave, dtype=float) - targets[name]) > band)
                             & window)[0]
        if outside.size and outside[-1] == last:
            raise MeasureError(f"{name} has not settled by the end of the window")
        if outside.size:
            latest = max(latest, float(time[outside[-1] + 1]))
    return latest


def mean_current(time, current, begin, end):
    """Mean of a current between begin and end, by the trapezoid rule."""
    time = _check(time, {"current": current})
    if time[0] > begin or time[-1] < end or not begin < end:
        raise MeasureError("the run does not cover the averaging window")
    window = (time >= begin) & (time <= end)
    if window.sum() < 2:
        raise MeasureError("fewer than two samples in the averaging window")
    current = np.asarray(current, dtype=float)
    return float(np.trapezoid(current[window], time[window]) / np.ptp(time[window]))
