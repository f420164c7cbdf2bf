# ----------------------------------------------------------------------
# tests/test_headroom.py
# Probe copies against the devices they follow
# ----------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from .conftest import CASES

BENCH = Path(__file__).parent.parent / "bench"


def run_case(folder, deck):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.exists():
        pytest.fail(f"{library} is missing")
    shutil.copy(BENCH / "probe.spice", folder)
    (folder / "models.spice").write_text(f".lib {library} tt\n")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    return subprocess.run(["ngspice", "-b", deck], cwd=folder,
                          capture_output=True, text=True, timeout=120)


def figures(text):
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)}


@pytest.fixture(scope="module")
def probed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("headroom")
    shutil.copy(CASES / "headroom_probe.spice", folder)
    run = run_case(folder, "headroom_probe.spice")
    assert run.returncode == 0, run.stdout + run.stderr
    return figures(run.stdout)


def test_probe_reads_what_the_device_reads(probed):
    for name in ("unit", "wide"):
        assert probed[f"probed_{name}"] == pytest.approx(
            probed[f"direct_{name}"], abs=1e-6)


def test_probe_follows_the_applied_voltages(probed):
    assert probed["vds_unit"] == pytest.approx(0.30, abs=1e-3)
    assert probed["vds_wide"] == pytest.approx(0.22, abs=1e-3)


def test_least_margin_in_both_orders(probed):
    least = min(probed["direct_unit"], probed["direct_wide"])
    assert probed["direct_unit"] != pytest.approx(probed["direct_wide"], abs=1e-3)
    assert probed["least_forward"] == pytest.approx(least, abs=1e-6)
    assert probed["least_backward"] == pytest.approx(least, abs=1e-6)


def test_probe_on_a_missing_net_fails(tmp_path):
    text = (CASES / "headroom_probe.spice").read_text()
    garbled = text.replace("xprobe_wide  drain_wide ", "xprobe_wide  drain_wyde ")
    assert garbled != text
    (tmp_path / "garbled.spice").write_text(garbled)
    run = run_case(tmp_path, "garbled.spice")
    assert run.returncode != 0
    assert "could not be simulated" in run.stdout + run.stderr
