# ----------------------------------------------------------------------
# tests/test_runtime.py
# Bench run times from a sign-off output folder
# ----------------------------------------------------------------------

import os

import pytest

from measure.runtime import bench_seconds, command_seconds, extracted_runs


def run(folder, bench, name, start, end, cells="* core, extracted by Magic\n"):
    place = folder / "spec" / bench / name
    place.mkdir(parents=True)
    (place / "run.sp").write_text("* deck\n")
    (place / "run.log").write_text("log\n")
    (place / "cells.spice").write_text(cells)
    os.utime(place / "run.sp", (start, start))
    os.utime(place / "run.log", (end, end))


def test_sums_each_bench(tmp_path):
    run(tmp_path, "cal", "tt_a", 100, 112)
    run(tmp_path, "cal", "tt_b", 100, 103)
    run(tmp_path, "prbs", "tt", 50, 80)
    totals, counts = bench_seconds(tmp_path)
    assert totals == {"cal": 15.0, "prbs": 30.0}
    assert counts == {"cal": 2, "prbs": 1}


def test_missing_log_fails(tmp_path):
    run(tmp_path, "cal", "tt", 100, 112)
    (tmp_path / "spec" / "cal" / "tt" / "run.log").unlink()
    with pytest.raises(FileNotFoundError, match="no log"):
        bench_seconds(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no bench runs"):
        bench_seconds(tmp_path)


def test_counts_extracted_runs(tmp_path):
    run(tmp_path, "cal", "tt_a", 100, 112)
    run(tmp_path, "cal", "tt_b", 100, 103, cells="* core\n.subckt core A B\n")
    run(tmp_path, "prbs", "tt", 50, 80)
    assert extracted_runs(tmp_path) == {"cal": 1, "prbs": 1}


def test_missing_cells_fails(tmp_path):
    run(tmp_path, "cal", "tt", 100, 112)
    (tmp_path / "spec" / "cal" / "tt" / "cells.spice").unlink()
    with pytest.raises(FileNotFoundError, match="no cells.spice"):
        extracted_runs(tmp_path)


def command(folder, bench, name, start, end):
    place = folder / "spec" / bench / name
    place.mkdir(parents=True)
    (place / "command.log.cmd").write_text("python3 -m measure.model\n")
    (place / "command.log").write_text("log\n")
    os.utime(place / "command.log.cmd", (start, start))
    os.utime(place / "command.log", (end, end))


def test_sums_each_command(tmp_path):
    command(tmp_path, "model", "tt", 100, 125)
    command(tmp_path, "model", "ss_hot", 100, 130)
    command(tmp_path, "flow", "tt", 10, 98)
    totals, counts = command_seconds(tmp_path)
    assert totals == {"model": 55.0, "flow": 88.0}
    assert counts == {"model": 2, "flow": 1}


def test_command_without_log_fails(tmp_path):
    command(tmp_path, "model", "tt", 100, 125)
    (tmp_path / "spec" / "model" / "tt" / "command.log").unlink()
    with pytest.raises(FileNotFoundError, match="no log"):
        command_seconds(tmp_path)
