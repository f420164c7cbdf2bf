# ----------------------------------------------------------------------
# model/fit.py
# Model parameters from block runs, and model figures
# ----------------------------------------------------------------------

import math

import numpy as np

from measure.ac import MeasureError

BOLTZMANN = 1.380649e-23
KELVIN    = 273.15


def _finite(*values):
    for value in values:
        if not np.all(np.isfinite(np.asarray(value, dtype=complex))):
            raise MeasureError("a block run gave a value that is not finite")


# ----------------------------------------------------------------------
# TIA two-port
# ----------------------------------------------------------------------

def two_port(y11, y12, y21, y22, freq):
    """Elements of the two-node TIA half from its differential Y parameters.

    Port 1 is a gate net and port 2 the drain net that RF returns to it.
    The half is a gate node (gin, Cin) and a drain node (go, Cd), joined
    by RF and the bridge capacitance, with gm from gate to drain current.
    The imaginary part of Y21 - Y12 is kept as the pair's
    transcapacitance, for the record.
    """
    _finite(y11, y12, y21, y22, freq)
    if freq <= 0:
        raise MeasureError("the two-port needs a positive frequency")
    omega = 2 * math.pi * freq
    bridge = -y12
    if bridge.real <= 0:
        raise MeasureError("Y12 gives no feedback conductance")
    forward = y21 - y12
    if forward.real <= 0:
        raise MeasureError("Y21 - Y12 gives no transconductance")
    gate = y11 + y12
    drain = y22 + y12
    return {
        "transconductance":    forward.real,
        "transcapacitance":    -forward.imag / omega,
        "feedback_resistance": 1 / bridge.real,
        "bridge_capacitance":  bridge.imag / omega,
        "input_conductance":   gate.real,
        "input_capacitance":   gate.imag / omega,
        "drain_conductance":   drain.real,
        "drain_capacitance":   drain.imag / omega,
    }


def differential_y(current_positive, current_negative, drive):
    """Half-circuit admittance from the two port currents of one drive.

    Each current flows into its net, and the drive is the differential
    voltage, half of it on each side.
    """
    if drive == 0:
        raise MeasureError("a zero drive gives no admittance")
    return (current_positive - current_negative) / drive


def tail_current(drive, current, feedback_conductance):
    """Tail current from a DC sweep of the gate difference, drains held.

    The current is what the drain sources feed into the drains, TIAN less
    TIAP. With the current that RF feeds added back, it saturates at the
    whole tail once one device takes it all.
    """
    drive = np.asarray(drive, dtype=float)
    current = np.asarray(current, dtype=float)
    if drive.size < 3 or drive.size != current.size:
        raise MeasureError("the tail sweep needs three or more points")
    if drive.min() >= 0 or drive.max() <= 0:
        raise MeasureError("the tail sweep must cross zero")
    pair = current + feedback_conductance * drive
    ends = np.abs(pair[[0, -1]])
    if abs(ends[0] - ends[1]) > 0.1 * ends.max():
        raise MeasureError("the pair current does not saturate alike at "
                           "both ends of the sweep")
    return float(ends.mean())


# ----------------------------------------------------------------------
# Limiter
# ----------------------------------------------------------------------

def stage(inputs, outputs):
    """Small-signal gain and limit of one tanh stage from a DC sweep.

    The gain is the slope through the balance point, and the limit half
    the full swing, which the sweep must reach at both ends.
    """
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.size < 5 or inputs.size != outputs.size:
        raise MeasureError("a stage sweep needs five or more points")
    order = np.argsort(inputs)
    inputs, outputs = inputs[order], outputs[order]
    if not inputs[0] < 0 < inputs[-1]:
        raise MeasureError("a stage sweep must cross the balance point")
    limit = (outputs.max() - outputs.min()) / 2
    if limit <= 0:
        raise MeasureError("a stage output does not move")
    slope = np.abs(np.gradient(outputs, inputs))
    if slope[[0, -1]].max() > 0.05 * slope.max():
        raise MeasureError("a stage sweep ends before the stage limits")
    balance = np.interp(0.0, outputs, inputs)
    near = np.argsort(np.abs(inputs - balance))[:4]
    gain = np.polyfit(inputs[near], outputs[near], 1)[0]
    if gain <= 0:
        raise MeasureError("a stage has no positive gain")
    return float(gain), float(limit)


# ----------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------

def thermal(temp_c):
    return 4 * BOLTZMANN * (temp_c + KELVIN)


def noise_split(input_density, drain_density, parameters, temp_c):
    """DAC noise and the pair's noise factor from short-circuit noise.

    Both densities are per half in A^2/Hz, with the gate and drain nets
    held. RF adds its 4kT/RF to both, the drain load its 4kT go to the
    drain, and what is left is the DAC's at the gate and the pair's at
    the drain.
    """
    four_kt = thermal(temp_c)
    feedback = four_kt / parameters["feedback_resistance"]
    load = four_kt * parameters["drain_conductance"]
    dac = input_density - feedback
    pair = drain_density - feedback - load
    if dac < 0 or pair < 0:
        raise MeasureError("short-circuit noise is below that of RF and "
                           "the load")
    return dac, pair / (four_kt * parameters["transconductance"])


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def error_pct(model, transistor):
    if transistor <= 0 or model <= 0:
        raise MeasureError("bandwidths must be positive")
    return abs(model - transistor) / transistor * 100


def q_function(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def error_rate(peak_to_peak, sigma, offset):
    """NRZ error rate for levels of plus and minus half the swing."""
    half = peak_to_peak / 2
    return 0.5 * (q_function((half + offset) / sigma)
                  + q_function((half - offset) / sigma))


def sensitivity(sigma, offset, target=1e-9, steps=200):
    """Peak-to-peak input that gives the target error rate, by bisection."""
    if sigma <= 0:
        raise MeasureError("noise must be positive")
    if not 0 < target < 0.5:
        raise MeasureError("the error rate must lie between 0 and 0.5")
    offset = abs(offset)
    low, high = 0.0, 2 * offset + 100 * sigma
    if error_rate(high, sigma, offset) > target:
        raise MeasureError("no swing reaches the error rate")
    for _ in range(steps):
        middle = (low + high) / 2
        if error_rate(middle, sigma, offset) > target:
            low = middle
        else:
            high = middle
    return high
