# ----------------------------------------------------------------------
# tests/conftest.py
# Shared fixtures for the measurement tests
# ----------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def rc_raw(tmp_path_factory):
    """Raw files that ngspice writes for a known two-pole network."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("rc")
    shutil.copy(CASES / "rc_two_pole.spice", folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", "rc_two_pole.spice"], cwd=folder,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder


@pytest.fixture(scope="session")
def drains_raw(tmp_path_factory):
    """Raw files of antiphase drain responses under the bench's net names."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("drains")
    shutil.copy(CASES / "tia_drains.spice", folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", "tia_drains.spice"], cwd=folder,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder
