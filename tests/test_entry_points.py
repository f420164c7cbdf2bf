# ----------------------------------------------------------------------
# tests/test_entry_points.py
# Every Python entry point of make and signoff starts
# ----------------------------------------------------------------------

import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

MODULE = re.compile(r"-m ([a-z_]+(?:\.[a-z_$]+)+)")


def makefile_modules():
    text = (ROOT / "Makefile").read_text()
    blocks = re.search(r"^BLOCKS\s*:=\s*(.+)$", text, re.MULTILINE).group(1).split()
    modules = set()
    for name in MODULE.findall(text):
        if name.endswith(".$$block"):
            modules.update(name.replace("$$block", block) for block in blocks)
        else:
            modules.add(name)
    return modules


def signoff_modules():
    modules = set()
    for config in sorted((ROOT / "signoff").glob("*.toml")):
        data = tomllib.loads(config.read_text())
        for bench in data.get("bench", []):
            for key in ("post", "command"):
                modules.update(MODULE.findall(bench.get(key, "")))
    return modules


ENTRY_POINTS = sorted(makefile_modules() | signoff_modules())


def test_entry_points_found():
    # the make targets and the sign-off benches between them
    assert {"model.bench", "measure.post", "measure.run",
            "layout.core", "layout.bias"} <= set(ENTRY_POINTS)
    assert not any("$" in name for name in ENTRY_POINTS)


# An import slip inside a function would pass this test, so the entry
# points import at module level.
@pytest.mark.parametrize("module", ENTRY_POINTS)
def test_entry_point_starts(module):
    run = subprocess.run([sys.executable, "-m", module, "--help"], cwd=ROOT,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    assert run.stdout.startswith("usage:"), run.stdout
