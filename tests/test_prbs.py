# ----------------------------------------------------------------------
# tests/test_prbs.py
# PRBS sequences, stimulus includes and their bit lines
# ----------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import prbs
from measure.ac import MeasureError
from measure.eye import eye

ROOT   = Path(__file__).resolve().parent.parent
PERIOD = 4e-9
START  = 40e-9


def test_prbs9_known_bytes():
    # FF 83 DF 17 from the all-ones register
    assert "".join(map(str, prbs.prbs9(32))) == "11111111100000111101111100010111"


@pytest.mark.parametrize("name, length, period", [("prbs7", 7, 127), ("prbs9", 9, 511)])
def test_period_balance_and_taps(name, length, period):
    bits = prbs.sequence(name, 2 * period)
    assert bits[:period] == bits[period:]
    assert sum(bits[:period]) == (period + 1) // 2
    tap = prbs.SEQUENCES[name][1]
    assert all(bits[k] == bits[k - length] ^ bits[k - tap]
               for k in range(length, 2 * period))


def test_unknown_sequence_fails():
    with pytest.raises(MeasureError, match="no sequence"):
        prbs.sequence("prbs11", 10)


# ----------------------------------------------------------------------
# Includes read back
# ----------------------------------------------------------------------

def write_include(folder, bits, name="data.spice", sources=prbs.SINGLE_SOURCES):
    lines = prbs.include_lines(bits, START, PERIOD, 400e-12, 20e-6, name,
                               "Data currents", "", sources)
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    return path


def test_prbs9_bit_line_read_back(tmp_path):
    bits = prbs.prbs9(254)
    stimulus = prbs.read_stimulus(write_include(tmp_path, bits))
    assert stimulus.bits == bits
    assert stimulus.start == pytest.approx(START)
    assert stimulus.period == pytest.approx(PERIOD)


def test_channel_sources_follow_their_nodes(tmp_path):
    sources = (("idatap_b", "INP_B"), ("idatan_b", "INN_B"))
    text = write_include(tmp_path, prbs.prbs7(20), sources=sources).read_text()
    assert "idatap_b VDD INP_B pwl(" in text
    assert "idatan_b VDD INN_B pwl(" in text
    # the first bit is a one: INP_B takes +5 uA and INN_B -5 uA
    assert text.split("idatap_b")[1].splitlines()[3].split()[-1] == "5.000u"
    assert text.split("idatan_b")[1].splitlines()[3].split()[-1] == "-5.000u"


@pytest.mark.parametrize("change, match", [
    (lambda text: text.replace("* bits ", "* bit list "), "one bit line"),
    (lambda text: text.replace("* bits 1", "* bits 2"), "unreadable bit line"),
    (lambda text: text.replace("* bits 1", "* bits 11"), "holds 255 bits"),
    (lambda text: text.replace(" ps a bit", " ps per bit"), "one timing line"),
])
def test_garbled_include_fails(tmp_path, change, match):
    path = write_include(tmp_path, prbs.prbs9(254))
    path.write_text(change(path.read_text()))
    with pytest.raises(MeasureError, match=match):
        prbs.read_stimulus(path)


def test_missing_include_fails(tmp_path):
    with pytest.raises(MeasureError, match="no stimulus include"):
        prbs.read_stimulus(tmp_path / "none.spice")


# ----------------------------------------------------------------------
# Stimulus of a run
# ----------------------------------------------------------------------

def run_folder(tmp_path, bits, netlist_bits=None):
    """A deck that includes a stimulus, and a run.sp as signoff writes it."""
    include = write_include(tmp_path, bits)
    deck = tmp_path / "bench.spice"
    deck.write_text("* bench\n.include other.spice\n.include data.spice\n.end\n")
    (tmp_path / "other.spice").write_text("* other\nr1 a b 1k\n")
    folder = tmp_path / "run"
    folder.mkdir()
    used = prbs.include_lines(netlist_bits or bits, START, PERIOD, 400e-12,
                              20e-6, "data.spice", "Data currents")
    netlist = [line for line in used if not line.startswith("*")]
    (folder / "run.sp").write_text("* run at tt\nr1 a b 1k\n"
                                   + "\n".join(netlist) + "\n.end\n")
    return deck, include, folder


def test_stimulus_of_run(tmp_path):
    bits = prbs.prbs9(254)
    deck, _, folder = run_folder(tmp_path, bits)
    assert prbs.stimulus_of_run(deck, folder).bits == bits


def test_include_changed_since_the_run_fails(tmp_path):
    deck, _, folder = run_folder(tmp_path, prbs.prbs9(254), prbs.prbs7(254))
    with pytest.raises(MeasureError, match="does not hold the sources"):
        prbs.stimulus_of_run(deck, folder)


def test_deck_without_stimulus_fails(tmp_path):
    deck, include, folder = run_folder(tmp_path, prbs.prbs9(254))
    include.unlink()
    with pytest.raises(MeasureError, match="includes 0"):
        prbs.stimulus_of_run(deck, folder)


def test_run_without_netlist_fails(tmp_path):
    deck, _, folder = run_folder(tmp_path, prbs.prbs9(254))
    (folder / "run.sp").unlink()
    with pytest.raises(MeasureError, match="no run.sp"):
        prbs.stimulus_of_run(deck, folder)


# ----------------------------------------------------------------------
# Scoring a PRBS9 record
# ----------------------------------------------------------------------

def test_prbs9_record_scores_by_its_own_bits(tmp_path):
    bits = prbs.prbs9(254)
    stimulus = prbs.read_stimulus(write_include(tmp_path, bits))
    time = np.arange(0, START + 260 * PERIOD, 20e-12)
    index = np.clip(((time - START - 1e-9) // PERIOD).astype(int), 0, 253)
    values = np.where(np.asarray(bits)[index] == 1, 0.3, -0.3)
    right = eye(time, values, stimulus.bits, stimulus.start, stimulus.period,
                3 * stimulus.period)
    assert right.errors == 0
    assert right.height == pytest.approx(0.6)
    wrong = eye(time, values, prbs.prbs7(254), stimulus.start,
                stimulus.period, 3 * stimulus.period)
    assert wrong.errors > 50


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def test_command_writes_prbs9_for_a_channel(tmp_path):
    output = tmp_path / "prbs9_dual.spice"
    run = subprocess.run([sys.executable, "-m", "measure.prbs", str(output),
                          "--sequence", "prbs9", "--start", "40", "--channel", "B"],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    stimulus = prbs.read_stimulus(output)
    assert stimulus.bits == prbs.prbs9(prbs.BITS)
    assert stimulus.start == pytest.approx(40e-9)
    text = output.read_text()
    assert "'python3 -m measure.prbs bench/prbs9_dual.spice --sequence prbs9 " \
           "--start 40 --channel B'" in text
    assert "idatan_b VDD INN_B pwl(" in text


def test_command_refuses_a_lower_case_channel(tmp_path):
    run = subprocess.run([sys.executable, "-m", "measure.prbs",
                          str(tmp_path / "data.spice"), "--channel", "b"],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 2
    assert not (tmp_path / "data.spice").exists()
