# ----------------------------------------------------------------------
# tests/test_raw.py
# Raw file reader on real, truncated and garbled files
# ----------------------------------------------------------------------

import numpy as np
import pytest

from measure.raw import RawFileError, find_plot, read_raw


def test_binary_and_ascii_agree(rc_raw):
    binary = find_plot(read_raw(rc_raw / "rc_two_pole_binary.raw"), "AC")
    ascii_ = find_plot(read_raw(rc_raw / "rc_two_pole_ascii.raw"), "AC")
    assert binary.complex and ascii_.complex
    assert binary.points == ascii_.points == 301
    assert np.allclose(binary["v(out)"], ascii_["v(out)"], rtol=1e-5)


def test_first_pole_value(rc_raw):
    plot = find_plot(read_raw(rc_raw / "rc_two_pole_binary.raw"), "AC")
    freq = plot.scale.real
    k = np.argmin(abs(freq - 1e6))
    assert freq[k] == pytest.approx(1e6)
    assert abs(plot["v(a)"][k]) == pytest.approx(1 / np.sqrt(2), rel=1e-3)


def test_transient_is_real(rc_raw):
    plot = find_plot(read_raw(rc_raw / "rc_tran.raw"), "Transient")
    assert not plot.complex
    assert plot.scale[-1] == pytest.approx(20e-9)


def test_truncated_file_fails(rc_raw, tmp_path):
    blob = (rc_raw / "rc_two_pole_binary.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(blob[: len(blob) - 100])
    with pytest.raises(RawFileError, match="cut off"):
        read_raw(cut)


def test_truncated_ascii_fails(rc_raw, tmp_path):
    text = (rc_raw / "rc_two_pole_ascii.raw").read_text()
    cut = tmp_path / "cut.raw"
    cut.write_text(text[: len(text) // 2])
    with pytest.raises(RawFileError):
        read_raw(cut)


def test_garbled_value_fails(rc_raw, tmp_path):
    text = (rc_raw / "rc_two_pole_ascii.raw").read_text()
    head, _, tail = text.partition("Values:\n")
    lines = tail.split("\n")
    lines[5] = "\tgarbage"
    bad = tmp_path / "bad.raw"
    bad.write_text(head + "Values:\n" + "\n".join(lines))
    with pytest.raises(RawFileError, match="unreadable"):
        read_raw(bad)


def test_garbled_header_fails(rc_raw, tmp_path):
    blob = (rc_raw / "rc_two_pole_binary.raw").read_bytes()
    bad = tmp_path / "bad.raw"
    bad.write_bytes(blob.replace(b"No. Points:", b"No. Pints:", 1))
    with pytest.raises(RawFileError, match="No. Points"):
        read_raw(bad)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")


def test_not_a_raw_file_fails(tmp_path):
    other = tmp_path / "other.raw"
    other.write_text("Circuit: something else\n")
    with pytest.raises(RawFileError, match="not an ngspice raw file"):
        read_raw(other)


def test_missing_vector_fails(rc_raw):
    plot = find_plot(read_raw(rc_raw / "rc_two_pole_binary.raw"), "AC")
    with pytest.raises(RawFileError, match="no vector"):
        plot["v(nowhere)"]
