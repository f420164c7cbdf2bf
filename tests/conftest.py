# ----------------------------------------------------------------------
# tests/conftest.py
# Shared fixtures for the measurement tests
# ----------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


def ngspice_case(tmp_path_factory, deck):
    """Folder where ngspice has run one deck of tests/cases."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp(Path(deck).stem)
    shutil.copy(CASES / deck, folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", deck], cwd=folder,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder


@pytest.fixture(scope="session")
def rc_raw(tmp_path_factory):
    """Raw files that ngspice writes for a known two-pole network."""
    return ngspice_case(tmp_path_factory, "rc_two_pole.spice")


@pytest.fixture(scope="session")
def drains_raw(tmp_path_factory):
    """Raw files of antiphase drain responses under the bench's net names."""
    return ngspice_case(tmp_path_factory, "tia_drains.spice")
