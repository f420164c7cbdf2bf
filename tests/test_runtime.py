# ----------------------------------------------------------------------
# tests/test_runtime.py
# Bench run times from a sign-off output folder
# ----------------------------------------------------------------------

import os

import pytest

from measure.runtime import bench_seconds


def run(folder, bench, name, start, end):
    place = folder / "spec" / bench / name
    place.mkdir(parents=True)
    (place / "run.sp").write_text("* deck\n")
    (place / "run.log").write_text("log\n")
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
