# ----------------------------------------------------------------------
# tests/test_dual.py
# Figures of the two-channel benches on synthetic records
# ----------------------------------------------------------------------

import numpy as np
import pytest

from measure import post, prbs
from measure.ac import MeasureError

GAIN  = 60e3
SWING = 0.3


class Record:
    def __init__(self, time, vectors):
        self.scale = time
        self.vectors = {name: np.asarray(values, dtype=float)
                        for name, values in vectors.items()}

    def __getitem__(self, name):
        return self.vectors[name.lower()]


def step(time, at, level=1.8):
    return np.where(time >= at, level, 0.0)


def channel(time, letter, ramp_start, offset_ua, code, delay=2e-9):
    """A channel's ramp from ramp_start and its output, offset and late."""
    corners = [0, ramp_start - 10e-9, ramp_start, ramp_start + 125e-9,
               ramp_start + 250e-9, 10e-6]
    levels = [0, 0, -2.5e-6, 2.5e-6, -2.5e-6, -2.5e-6]
    added = np.interp(time, corners, levels)
    late = np.interp(time - delay, corners, levels)
    output = np.tanh(GAIN * (late + offset_ua * 1e-6) / SWING) * SWING
    vectors = {f"i(vaddp_{letter})": added / 2, f"i(vaddn_{letter})": -added / 2,
               f"outp_{letter}": output / 2, f"outn_{letter}": -output / 2}
    for bit in range(7):
        vectors[f"code_{letter}{bit}"] = np.full(time.size, 1.8 * ((code >> bit) & 1))
    return vectors


def figures(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        found[name] = float(value)
    return found


# ----------------------------------------------------------------------
# dual_cal
# ----------------------------------------------------------------------

def dual_cal_record(offset_a, offset_b, done_b=975e-9):
    time = np.linspace(0, 1.27e-6, 25401)
    vectors = {"cal_en_a": step(time, 100e-9), "cal_en_b": step(time, 150e-9),
               "cal_done_a": step(time, 575e-9), "cal_done_b": step(time, done_b)}
    vectors.update(channel(time, "a", 620e-9, offset_a, 77))
    vectors.update(channel(time, "b", 1010e-9, offset_b, 51))
    return Record(time, vectors)


@pytest.mark.parametrize("offset_a, offset_b", [(0.3, -1.2), (-1.2, 0.3)])
def test_dual_cal_takes_the_larger_channel(monkeypatch, capsys, offset_a, offset_b):
    record = dual_cal_record(offset_a, offset_b)
    monkeypatch.setattr(post, "plot_of", lambda *args: record)
    post.dual_cal(None)
    found = figures(capsys)
    assert found["residual_a_ua"] == pytest.approx(abs(offset_a), abs=0.01)
    assert found["residual_signed_b_ua"] == pytest.approx(-offset_b, abs=0.01)
    assert found["residual_ua"] == pytest.approx(1.2, abs=0.01)
    assert (found["code_a"], found["code_b"]) == (77, 51)
    # B's own enable at 150 ns to its done at 975 ns
    assert found["cal_time_ns"] == pytest.approx(825, abs=0.5)


def test_dual_cal_with_b_done_first_fails(monkeypatch):
    record = dual_cal_record(0.3, 0.3, done_b=560e-9)
    monkeypatch.setattr(post, "plot_of", lambda *args: record)
    with pytest.raises(MeasureError):
        post.dual_cal(None)


# ----------------------------------------------------------------------
# dual
# ----------------------------------------------------------------------

def run_folder(tmp_path):
    """run.sp with the data sources of bench/prbs7_dual.spice, as signoff writes it."""
    lines = (post.BENCH / "prbs7_dual.spice").read_text().splitlines()
    (tmp_path / "run.sp").write_text("\n".join(
        line for line in lines if not line.startswith("*")) + "\n")
    return prbs.read_stimulus(post.BENCH / "prbs7_dual.spice")


def dual_record(stimulus, bump_at, bump):
    time = np.linspace(0, 1.07e-6, 107001)
    clock = np.where(((time - 25e-9) % 50e-9 < 25e-9) & (time >= 25e-9), 1.8, 0.0)
    vectors = {"clk": clock, "cal_en_a": step(time, 100e-9),
               "cal_done_a": step(time, 575e-9),
               "i(vdd)": np.full(time.size, -1.9e-3)}
    vectors.update(channel(time, "a", 780e-9, 0.2, 77))
    # a bump of A's output at one decision at rest, between 575 and 770 ns
    kick = bump * np.exp(-((time - bump_at) / 2e-9) ** 2)
    vectors["outp_a"] = vectors["outp_a"] + kick / 2
    vectors["outn_a"] = vectors["outn_a"] - kick / 2
    index = np.clip(((time - stimulus.start - 1e-9) // stimulus.period).astype(int),
                    0, len(stimulus.bits) - 1)
    data = np.where(np.asarray(stimulus.bits)[index] == 1, 0.35, -0.35)
    vectors["outp_b"], vectors["outn_b"] = data / 2, -data / 2
    return Record(time, vectors)


def test_dual_figures(monkeypatch, capsys, tmp_path):
    stimulus = run_folder(tmp_path)
    record = dual_record(stimulus, 700e-9, 12e-3)
    monkeypatch.setattr(post, "plot_of", lambda *args: record)
    post.dual(tmp_path)
    found = figures(capsys)
    assert found["errors"] == 0
    assert found["eye_mv"] == pytest.approx(700, abs=1)
    assert found["idd_ma"] == pytest.approx(1.9, abs=1e-3)
    assert found["residual_ua"] == pytest.approx(0.2, abs=0.01)
    # decisions at 600, 650, 700 and 750 ns, one of them 12 mV off
    assert found["rest_decisions"] == 4
    assert found["slope_mv_per_ua"] == pytest.approx(60, rel=0.05)
    assert found["coupling_ua"] == pytest.approx(0.75 * 12e-3 / GAIN * 1e6, rel=0.05)


def test_dual_kick_between_decisions_is_not_coupling(monkeypatch, capsys, tmp_path):
    stimulus = run_folder(tmp_path)
    record = dual_record(stimulus, 725e-9, 50e-3)
    monkeypatch.setattr(post, "plot_of", lambda *args: record)
    post.dual(tmp_path)
    assert figures(capsys)["coupling_ua"] < 1e-3


def test_dual_without_its_stimulus_fails(monkeypatch, tmp_path):
    stimulus = run_folder(tmp_path)
    record = dual_record(stimulus, 700e-9, 12e-3)
    (tmp_path / "run.sp").write_text("* run at tt\n.end\n")
    monkeypatch.setattr(post, "plot_of", lambda *args: record)
    with pytest.raises(MeasureError, match="does not hold"):
        post.dual(tmp_path)
