# ----------------------------------------------------------------------
# tests/test_sleep.py
# Power-down figures on known waveforms
# ----------------------------------------------------------------------

import numpy as np
import pytest

from measure.ac import MeasureError
from measure.raw import Plot
from measure.sleep import excursion, macro_nets, mean_current, rail_excursion, settled_after

TIME = np.linspace(0, 1e-6, 1001)
SUPPLY = np.full(TIME.size, 1.8)


def bump(height, at, width=20e-9):
    return height * np.exp(-((TIME - at) / width) ** 2)


# ----------------------------------------------------------------------
# Rail excursion
# ----------------------------------------------------------------------

def test_excursion_above_the_supply():
    waves = {"inp": 1.0 + bump(0.842, 400e-9), "tiap": np.full(TIME.size, 1.2)}
    worst, where = excursion(TIME, SUPPLY, waves)
    assert worst == pytest.approx(0.042, abs=1e-4)
    assert where == "inp"


def test_excursion_below_ground():
    waves = {"ibcmp": 0.5 - bump(0.624, 600e-9), "inp": np.full(TIME.size, 1.2)}
    worst, where = excursion(TIME, SUPPLY, waves)
    assert worst == pytest.approx(0.124, abs=1e-4)
    assert where == "ibcmp"


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_excursion_worst_in_either_order(order):
    heights = {"a": 1.85, "b": 1.9}
    waves = {name: np.full(TIME.size, heights[name]) for name in order}
    worst, where = excursion(TIME, SUPPLY, waves)
    assert where == "b"
    assert worst == pytest.approx(0.1)


def test_excursion_follows_the_supply():
    ramp = np.linspace(0, 1.8, TIME.size)
    worst, _ = excursion(TIME, ramp, {"out": ramp + 0.03})
    assert worst == pytest.approx(0.03)


def test_excursion_fails_on_bad_input():
    with pytest.raises(MeasureError, match="must match"):
        excursion(TIME, SUPPLY, {"inp": np.zeros(10)})
    with pytest.raises(MeasureError, match="no node"):
        excursion(TIME, SUPPLY, {})


# ----------------------------------------------------------------------
# Every net of the macro
# ----------------------------------------------------------------------

PINS = ("inp", "inn", "pd")


def record(waves, supply=SUPPLY):
    """A transient plot as the raw reader returns it, with a bench source
    node, a device-internal node and a current beside the macro's nets."""
    data = {"time": TIME, "v(vdd)": supply,
            "v(powerdown)": np.full(TIME.size, 2.4),
            "v(m.xdut.xbias.x3.msky130_fd_pr__nfet_01v8#dbody)": np.full(TIME.size, -0.4),
            "i(vdd)": np.full(TIME.size, -1.0)}
    for name in PINS:
        data[f"v({name})"] = np.full(TIME.size, 0.9)
    data.update({f"v({name})": wave for name, wave in waves.items()})
    if supply is None:
        del data["v(vdd)"]
    return Plot("sleep", "Transient Analysis", False, list(data), TIME.size, data)


def test_macro_nets_keep_pins_and_inner_nodes_only():
    plot = record({"xdut.xbias.waiting": np.full(TIME.size, 1.8)})
    assert sorted(macro_nets(plot.names, PINS, "xdut")) == [
        "v(inn)", "v(inp)", "v(pd)", "v(xdut.xbias.waiting)"]


def test_rail_excursion_above_the_supply_inside_a_block():
    plot = record({"xdut.xbias.waiting": 1.0 + bump(0.94, 500e-9),
                   "xdut.xcore.tail": 0.3 - bump(0.36, 300e-9)})
    worst, net = rail_excursion(plot, PINS, "xdut")
    assert worst == pytest.approx(0.14, abs=1e-4)
    assert net == "xdut.xbias.waiting"


def test_rail_excursion_below_ground_on_a_pin():
    plot = record({"inp": 0.3 - bump(0.42, 300e-9),
                   "xdut.xbias.waiting": 1.0 + bump(0.85, 500e-9)})
    worst, net = rail_excursion(plot, PINS, "xdut")
    assert worst == pytest.approx(0.12, abs=1e-4)
    assert net == "inp"


@pytest.mark.parametrize("order", [("xdut.a", "xdut.b"), ("xdut.b", "xdut.a")])
def test_rail_excursion_worst_in_either_order(order):
    levels = {"xdut.a": 1.83, "xdut.b": -0.07}
    plot = record({name: np.full(TIME.size, levels[name]) for name in order})
    worst, net = rail_excursion(plot, PINS, "xdut")
    assert net == "xdut.b"
    assert worst == pytest.approx(0.07)


def test_rail_excursion_fails_without_supply_or_pin():
    with pytest.raises(MeasureError, match="no VDD"):
        rail_excursion(record({"xdut.a": np.full(TIME.size, 1.0)}, supply=None),
                       PINS, "xdut")
    plot = record({"xdut.a": np.full(TIME.size, 1.0)})
    with pytest.raises(MeasureError, match="no pin cmp"):
        rail_excursion(plot, PINS + ("cmp",), "xdut")


# ----------------------------------------------------------------------
# Wake-up
# ----------------------------------------------------------------------

def settling(target, start, tau):
    return np.where(TIME < start, 0.0, target * (1 - np.exp(-(TIME - start) / tau)))


def test_settled_after_a_known_time():
    # within 5 mV of 1 V once exp(-t / tau) is below 0.005, at 5.3 tau
    waves = {"ibdac": settling(1.0, 200e-9, 50e-9)}
    settled = settled_after(TIME, waves, {"ibdac": 1.0}, 200e-9, 5e-3)
    assert settled - 200e-9 == pytest.approx(50e-9 * np.log(200), abs=2e-9)


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_settled_after_takes_the_slowest(order):
    taus = {"fast": 10e-9, "slow": 60e-9}
    waves = {name: settling(0.7, 100e-9, taus[name]) for name in order}
    targets = {name: 0.7 for name in order}
    settled = settled_after(TIME, waves, targets, 100e-9, 5e-3)
    assert settled - 100e-9 == pytest.approx(60e-9 * np.log(140), abs=2e-9)


def test_settled_within_a_window_that_ends_before_sleep():
    # the receiver sleeps again at 800 ns, which the window leaves out
    wave = settling(1.0, 200e-9, 50e-9) * (TIME < 800e-9)
    settled = settled_after(TIME, {"ibdac": wave}, {"ibdac": 1.0}, 200e-9, 5e-3, 790e-9)
    assert settled - 200e-9 == pytest.approx(50e-9 * np.log(200), abs=2e-9)
    with pytest.raises(MeasureError, match="not settled"):
        settled_after(TIME, {"ibdac": wave}, {"ibdac": 1.0}, 200e-9, 5e-3)
    with pytest.raises(MeasureError, match="not settled"):
        settled_after(TIME, {"ibdac": wave}, {"ibdac": 1.0}, 200e-9, 5e-3, 300e-9)
    with pytest.raises(MeasureError, match="does not cover the end"):
        settled_after(TIME, {"ibdac": wave}, {"ibdac": 1.0}, 200e-9, 5e-3, 2e-6)


def test_unsettled_or_unknown_node_fails():
    waves = {"inp": settling(1.0, 200e-9, 400e-9)}
    with pytest.raises(MeasureError, match="not settled"):
        settled_after(TIME, waves, {"inp": 1.0}, 200e-9, 5e-3)
    with pytest.raises(MeasureError, match="no operating point"):
        settled_after(TIME, waves, {"inn": 1.0}, 200e-9, 5e-3)
    with pytest.raises(MeasureError, match="does not cover"):
        settled_after(TIME, waves, {"inp": 1.0}, 2e-6, 5e-3)


# ----------------------------------------------------------------------
# Power-down current
# ----------------------------------------------------------------------

def test_mean_current_cancels_whole_clock_periods():
    clock = 2e-6 * np.sign(np.sin(2 * np.pi * 20e6 * TIME))
    mean = mean_current(TIME, 0.3e-6 + clock, 100e-9, 300e-9)
    assert mean == pytest.approx(0.3e-6, abs=2e-8)


def test_mean_current_fails_outside_the_run():
    with pytest.raises(MeasureError, match="does not cover"):
        mean_current(TIME, np.zeros(TIME.size), 100e-9, 2e-6)
    with pytest.raises(MeasureError, match="must match"):
        mean_current(TIME, np.zeros(5), 100e-9, 300e-9)
