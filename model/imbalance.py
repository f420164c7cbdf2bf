# ----------------------------------------------------------------------
# model/imbalance.py
# Model residual offset over an imbalance sweep
# ----------------------------------------------------------------------

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

from measure.ac import MeasureError
from measure.raw import RawFileError

from . import bench

CONFIG = Path("build/imbalance/imbalance.toml")
OUT    = Path("build/imbalance/run")
RECORD = bench.ROOT / "model" / "records" / "imbalance_tt.csv"

# steps of 5 uA, and both ends of the DAC range closely
POINTS = sorted({5.0 * k for k in range(-9, 10)} | {-41.0, -39.0, 39.0, 41.0})

# The calibration bench's ramp of 2.5 uA either way would only bound the
# residuals beyond the DAC range, so the record's ramp reaches 20 uA.
RAMP_UA = 20.0


def commit():
    def git(*words):
        result = subprocess.run(["git", *words], cwd=bench.ROOT,
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise SystemExit(f"error: git {words[0]} failed: {result.stderr.strip()}")
        return result.stdout.strip()

    short = git("rev-parse", "--short", "HEAD")
    return short + ("-dirty" if git("status", "--porcelain", "--untracked-files=no") else "")


# ----------------------------------------------------------------------
# Sweep inside the signoff run
# ----------------------------------------------------------------------

def sweep():
    runner = bench.environment()
    if not bench.OSDI.is_file():
        raise bench.BenchError(f"{bench.OSDI} is missing; build it with make all")
    if os.environ.get("SIGNOFF_CORNER") != "tt":
        raise bench.BenchError("the record is made at tt only")
    parameters = bench.fit_parameters(runner)
    bench.show_parameters(parameters)

    lines = [f"# Residual offset of the model over an imbalance sweep at tt, "
             f"with the logic through d_cosim, made by make imbalance from "
             f"commit {commit()}",
             "imbalance_ua,code,cal_done,cal_range,residual_ua"]
    for point in POINTS:
        name = f"imbalance_{point:+05.1f}".replace("+", "p").replace("-", "m")
        result = bench.search(runner, parameters, point, RAMP_UA, name)
        if result["beyond"]:
            raise MeasureError(f"the residual at {point:g} uA lies beyond "
                               f"the {RAMP_UA:g} uA ramp")
        residual = abs(result["residual"]) * 1e6
        lines.append(f"{point:.1f},{result['code']},{result['cal_done']},"
                     f"{result['cal_range']},{residual:.3f}")
        print(f"imbalance {point:g} uA, code {result['code']}, "
              f"range {result['cal_range']}, residual {residual:.3f} uA",
              flush=True)
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text("\n".join(lines) + "\n")
    print(f"record written to {RECORD}")


# ----------------------------------------------------------------------
# Run through signoff
# ----------------------------------------------------------------------

def write_config(path):
    lines = ["# Written by measure/imbalance.py for make imbalance; not a sign-off.",
             'include = "signoff/cielinkrx.toml"',
             'name    = "imbalance"',
             "",
             "[[bench]]",
             'name    = "imbalance"',
             'command = "python3 -m model.imbalance --inside"',
             'cell    = ["core", "limiter", "comparator", "bias"]']
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def outside():
    if shutil.which("signoff") is None:
        print("error: signoff is not on PATH", file=sys.stderr)
        return 1
    write_config(CONFIG)
    command = ["signoff", "sim", str(CONFIG), "imbalance", "--corner", "tt",
               "--out", str(OUT)]
    print(" ".join(command), flush=True)
    result = subprocess.run(command)
    if result.returncode != 0:
        print(f"error: signoff sim ended with {result.returncode}", file=sys.stderr)
        return 1
    if not RECORD.is_file():
        print(f"error: {RECORD} was not written", file=sys.stderr)
        return 1
    return 0


def main():
    parser = argparse.ArgumentParser(description="model residual over imbalance")
    parser.add_argument("--inside", action="store_true",
                        help="the sweep itself, run by signoff at tt")
    args = parser.parse_args()
    if not args.inside:
        return outside()
    try:
        sweep()
    except (bench.BenchError, MeasureError, RawFileError) as error:
        print(f"error: imbalance: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
