# ----------------------------------------------------------------------
# tests/test_loop.py
# Tian's method in ngspice against a hand loop gain
# ----------------------------------------------------------------------

import shutil
import subprocess

import numpy as np
import pytest

from measure.ac import phase_margin, tian_loop_gain
from measure.raw import find_plot, read_raw

from .conftest import CASES


def expected_loop(freq):
    """Return ratio of gm, which a single loop shares with the probe.

    With the controlling voltage set to one, gm drives the drain node,
    which sees RD, CD and the path through RF to the gate capacitance.
    """
    s = 2j * np.pi * freq
    gm, rd, cd, rf, cin = 1.4e-3, 7e3, 50e-15, 14e3, 300e-15
    # Nodal equations with the gate's control voltage broken:
    # drain:  vd (1/rd + s cd + 1/rf) - vg / rf = -gm
    # gate:   vg (s cin + 1/rf) - vd / rf = 0
    ones = np.ones_like(s)
    a = np.array([[1 / rd + s * cd + 1 / rf, -ones / rf],
                  [-ones / rf, s * cin + 1 / rf]])
    a = np.moveaxis(a, -1, 0)
    b = np.broadcast_to(np.array([[-gm], [0.0]]), (freq.size, 2, 1))
    gate = np.linalg.solve(a, b)[:, 1, 0]
    return -gate


def test_tian_matches_hand_loop(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    shutil.copy(CASES / "tian_loop.spice", tmp_path)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", "tian_loop.spice"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    voltage = find_plot(read_raw(tmp_path / "tian_voltage.raw"), "AC")
    current = find_plot(read_raw(tmp_path / "tian_current.raw"), "AC")
    freq = voltage.scale.real
    loop = tian_loop_gain(voltage["v(g)"], voltage["v(fb)"],
                          current["i(vprobe)"])
    hand = expected_loop(freq)
    assert np.allclose(loop, hand, rtol=1e-3)
    margin, unity = phase_margin(freq, loop)
    hand_margin, hand_unity = phase_margin(freq, hand)
    assert margin == pytest.approx(hand_margin, abs=0.2)
    assert unity == pytest.approx(hand_unity, rel=0.01)
