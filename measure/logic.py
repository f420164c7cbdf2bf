# ----------------------------------------------------------------------
# measure/logic.py
# Logic bench and reset test of the calibration logic
# ----------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL  = ROOT / "rtl" / "cal_sar.sv"

# run name, top module, parameters, figure, completion line
BENCHES = [
    ("cal_sar_bench",      "cal_sar_bench",      {},              "failures",
     "cal_sar_bench complete"),
    ("cal_sar_dual_bench", "cal_sar_dual_bench", {},              "failures",
     "cal_sar_dual_bench complete"),
    ("cal_sar_reset_1",    "cal_sar_reset",      {"CHANNELS": 1}, "unknown_outputs",
     "cal_sar_reset complete"),
    ("cal_sar_reset_2",    "cal_sar_reset",      {"CHANNELS": 2}, "unknown_outputs",
     "cal_sar_reset complete"),
]

# figures that the command prints, each summed over the runs that give it
FIGURES = ("failures", "unknown_outputs")

FIGURE  = re.compile(r"^([a-z_]+) = (\S+)$")
FAILURE = re.compile(r"^failure: \S.*$")


class LogicError(Exception):
    pass


# ----------------------------------------------------------------------
# Bench output
# ----------------------------------------------------------------------

def parse_output(text, figure, completion):
    """Figures and failure lines of one bench's output.

    Every line must be a failure line, a figure with a whole number or
    the completion line, which must come last. The named figure must be
    there, and a bench that prints failure lines must count them.
    """
    figures = {}
    failures = []
    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines or lines[-1] != completion:
        raise LogicError(f"no completion line '{completion}'")
    for line in lines[:-1]:
        if FAILURE.match(line):
            failures.append(line)
            continue
        match = FIGURE.match(line)
        if not match:
            raise LogicError(f"unparsed line: {line!r}")
        name, value = match.groups()
        if not re.fullmatch(r"\d+", value):
            raise LogicError(f"figure {name} is not a whole number: {value!r}")
        if name in figures:
            raise LogicError(f"figure {name} printed twice")
        figures[name] = int(value)
    if figure not in figures:
        raise LogicError(f"no figure {figure}")
    if figure == "failures" and figures[figure] != len(failures):
        raise LogicError(f"failures = {figures[figure]} but {len(failures)} failure lines")
    return figures, failures


def check_parameters(figures, parameters):
    """A bench run with parameters must print each back as a figure."""
    for key, value in parameters.items():
        printed = figures.get(key.lower())
        if printed is None:
            raise LogicError(f"the bench does not print its parameter {key}")
        if printed != value:
            raise LogicError(f"the bench ran with {key} = {printed}, expected {value}")


def total(results):
    """Each figure of FIGURES summed over the runs, from (figure, value) pairs."""
    sums = {}
    for figure, value in results:
        if figure not in FIGURES:
            raise LogicError(f"unknown figure {figure}")
        sums[figure] = sums.get(figure, 0) + value
    missing = [figure for figure in FIGURES if figure not in sums]
    if missing:
        raise LogicError(f"no run gives {', '.join(missing)}")
    return sums


# ----------------------------------------------------------------------
# Icarus runs
# ----------------------------------------------------------------------

def run_bench(name, top, parameters, out):
    """Compiles the RTL with one bench and returns the simulator's output."""
    bench = ROOT / "bench" / f"{top}.sv"
    binary = out / f"{name}.vvp"
    log = out / f"{name}.log"
    overrides = [f"-P{top}.{key}={value}" for key, value in parameters.items()]
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", top, *overrides, "-o", str(binary),
         str(RTL), str(bench)],
        capture_output=True, text=True)
    log.write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        raise LogicError(f"iverilog failed on {bench.name}, see {log}")
    simulation = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    with log.open("a") as handle:
        handle.write(simulation.stdout + simulation.stderr)
    if simulation.returncode != 0:
        raise LogicError(f"vvp failed on {name}, see {log}")
    return simulation.stdout


def main():
    parser = argparse.ArgumentParser(description="logic bench and reset test")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args()
    try:
        if not args.out:
            raise LogicError("no run folder: give --out or set SIGNOFF_DIR")
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise LogicError(f"{tool} is not on PATH")
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        results = []
        for name, top, parameters, figure, completion in BENCHES:
            try:
                figures, failures = parse_output(run_bench(name, top, parameters, out),
                                                 figure, completion)
                check_parameters(figures, parameters)
            except LogicError as error:
                raise LogicError(f"{name}: {error}") from error
            for line in failures:
                print(f"{name}: {line}", file=sys.stderr)
            for key, value in figures.items():
                if key.endswith("search_edges"):
                    kind = key[:-len("search_edges")].replace("_", " ")
                    print(f"{name}: {kind}search of {value} rising CLK edges "
                          f"from CAL_EN to CAL_DONE", file=sys.stderr)
            print(f"{name}: {figure} = {figures[figure]}", file=sys.stderr)
            results.append((figure, figures[figure]))
        sums = total(results)
    except LogicError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for figure in FIGURES:
        print(f"{figure} = {sums[figure]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
