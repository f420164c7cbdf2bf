# ----------------------------------------------------------------------
# tests/test_model.py
# Model fit and model figures on known answers
# ----------------------------------------------------------------------

import math
import re
import subprocess
import sys

import numpy as np
import pytest

from measure.ac import MeasureError
from measure.raw import RawFileError, find_plot, read_raw
from model import bench, fit

from .conftest import ngspice_case

# elements of tests/cases/model_two_port.spice
KNOWN = {
    "transconductance":    1.8e-3,
    "feedback_resistance": 14e3,
    "bridge_capacitance":  3.7e-15,
    "input_conductance":   0.1e-6,
    "input_capacitance":   39e-15,
    "drain_conductance":   260e-6,
    "drain_capacitance":   43e-15,
}
FREQUENCY = 20e6


def half_admittances(values, freq):
    s = 2j * math.pi * freq
    feedback = 1 / values["feedback_resistance"] + s * values["bridge_capacitance"]
    y11 = values["input_conductance"] + s * values["input_capacitance"] + feedback
    y22 = values["drain_conductance"] + s * values["drain_capacitance"] + feedback
    return y11, -feedback, values["transconductance"] - feedback, y22


# ----------------------------------------------------------------------
# Two-port fit
# ----------------------------------------------------------------------

def test_two_port_from_computed_admittances():
    found = fit.two_port(*half_admittances(KNOWN, FREQUENCY), FREQUENCY)
    for name, value in KNOWN.items():
        assert found[name] == pytest.approx(value, rel=1e-9)
    assert found["transcapacitance"] == pytest.approx(0, abs=1e-21)


@pytest.fixture(scope="module")
def two_port_runs(tmp_path_factory):
    return ngspice_case(tmp_path_factory, "model_two_port.spice")


def test_two_port_from_held_runs(two_port_runs):
    gate = find_plot(read_raw(two_port_runs / "model_two_port_gate.raw"), "AC")
    drain = find_plot(read_raw(two_port_runs / "model_two_port_drain.raw"), "AC")
    found = fit.two_port(*bench.held_admittances(gate, drain), FREQUENCY)
    for name, value in KNOWN.items():
        assert found[name] == pytest.approx(value, rel=0.01), name


def test_two_port_without_feedback_fails():
    y11, y12, y21, y22 = half_admittances(KNOWN, FREQUENCY)
    with pytest.raises(MeasureError):
        fit.two_port(y11, -y12, y21, y22, FREQUENCY)


# ----------------------------------------------------------------------
# Limiter stage and tail
# ----------------------------------------------------------------------

def test_stage_of_a_tanh():
    inputs = np.linspace(-0.5, 0.5, 101)
    outputs = 0.45 * np.tanh(3.2 * inputs / 0.45)
    gain, limit = fit.stage(inputs, outputs)
    assert gain == pytest.approx(3.2, rel=0.01)
    assert limit == pytest.approx(0.45, rel=0.01)


def test_stage_that_never_limits_fails():
    inputs = np.linspace(-0.5, 0.5, 101)
    with pytest.raises(MeasureError):
        fit.stage(inputs, 3.2 * inputs)


def test_tail_current():
    drive = np.linspace(-0.6, 0.6, 25)
    feedback = 1 / 14e3
    pair = 200e-6 * np.tanh(1.8e-3 * drive / 200e-6)
    found = fit.tail_current(drive, pair - feedback * drive, feedback)
    assert found == pytest.approx(200e-6, rel=0.01)


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

@pytest.mark.parametrize("model_mhz, transistor_mhz, expected",
                         [(275.0, 250.0, 10.0), (225.0, 250.0, 10.0),
                          (266.4, 266.4, 0.0)])
def test_bandwidth_error(model_mhz, transistor_mhz, expected):
    assert fit.error_pct(model_mhz, transistor_mhz) == pytest.approx(expected)


def test_bandwidth_error_needs_positive_values():
    with pytest.raises(MeasureError):
        fit.error_pct(250.0, 0.0)


def test_sensitivity_without_offset():
    # Q(5.9978) is 1e-9, and each level lies that many sigma from zero.
    assert fit.sensitivity(60e-9, 0.0) == pytest.approx(2 * 5.9978 * 60e-9,
                                                        rel=1e-4)


@pytest.mark.parametrize("offset", [0.3e-6, -0.3e-6, 1e-6])
def test_sensitivity_with_offset(offset):
    sigma = 60e-9
    found = fit.sensitivity(sigma, offset)
    assert fit.error_rate(found, sigma, offset) == pytest.approx(1e-9, rel=1e-3)
    # the nearer level alone sets the rate, at twice the target, Q(5.8842)
    expected = 2 * (abs(offset) + 5.8842 * sigma)
    assert found == pytest.approx(expected, rel=1e-4)


def test_sensitivity_needs_noise():
    with pytest.raises(MeasureError):
        fit.sensitivity(0.0, 0.0)


# ----------------------------------------------------------------------
# Bench files
# ----------------------------------------------------------------------

def test_drain_response_reads_the_bench_nets(drains_raw):
    result = bench.drain_response(drains_raw / "tia_drains_binary.raw",
                                  "v(xdut.tiap)", "v(xdut.tian)")
    assert result["bandwidth"] == pytest.approx(1 / (2 * np.pi * 1e-9), rel=0.02)


def test_truncated_raw_of_the_bench_fails(drains_raw, tmp_path):
    blob = (drains_raw / "tia_drains_binary.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(blob[:len(blob) - 100])
    with pytest.raises(RawFileError):
        bench.drain_response(cut, "v(xdut.tiap)", "v(xdut.tian)")


def test_wrapper_takes_every_parameter():
    values = {name: float(k + 1) for k, (name, _) in enumerate(bench.PARAMETERS)}
    text = bench.wrapper(values)
    for name, value in values.items():
        assert f"+ {name}" in text
        assert f"= {value:.6e}" in text


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    run = subprocess.run([sys.executable, "-m", "model.bench"],
                         cwd=bench.ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert run.stderr.startswith("error: ")
    assert " = " not in run.stdout


# ----------------------------------------------------------------------
# Power-down
# ----------------------------------------------------------------------

def model_levels(tmp_path, powerdown):
    """Node voltages of the model at code 64, lit, awake or asleep."""
    if not bench.OSDI.is_file():
        pytest.fail(f"{bench.OSDI} is missing; build it with make all")
    deck = tmp_path / "power_down.spice"
    deck.write_text(f"""model with PD at {powerdown:g} V
.include {bench.WRAPPER}
vdd    VDD  0    1.8
vpd    PD   0    {powerdown:g}
iphotop VDD INP  20u
iphoton VDD INN  20u
iref   VDD  IREF 20u
vclock CLK  0    1.8
vhigh  CODE6 0   1.8
vlow   CODE0 0   0
rlow1  CODE1 CODE0 1
rlow2  CODE2 CODE0 1
rlow3  CODE3 CODE0 1
rlow4  CODE4 CODE0 1
rlow5  CODE5 CODE0 1
xdut VDD 0 INP INN IREF CLK PD CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CMP OUTP OUTN
+ cielinkrx
.control
{bench.osdi_load()}
op
print v(inp) v(outp) v(outn) v(iref)
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    levels = dict(re.findall(r"^v\((\w+)\)\s*=\s*(\S+)", run.stdout, re.M))
    assert set(levels) == {"inp", "outp", "outn", "iref"}, run.stdout
    return {name: float(value) for name, value in levels.items()}


def test_power_down_stops_the_model(tmp_path):
    awake = model_levels(tmp_path, 0.0)
    asleep = model_levels(tmp_path, 1.8)
    assert awake["outp"] < 1.6 and awake["iref"] > 0.3
    assert asleep["outp"] == pytest.approx(1.8, abs=5e-3)
    assert asleep["outn"] == pytest.approx(1.8, abs=5e-3)
    assert 1.8 < asleep["inp"] < 1.9
    assert asleep["iref"] < 0.05
