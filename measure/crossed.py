# ----------------------------------------------------------------------
# measure/crossed.py
# Block benches at the crossed corners, outside CI
# ----------------------------------------------------------------------

import argparse
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

LIMITS = Path("signoff/cielinkrx.limits.toml")
OUT    = Path("build/crossed")

# name, process, vdd, temp, res and cap ("" for typical)
CORNERS = [
    ("ss_cold_1v89",    "ss", 1.89, -40, "high"),
    ("ff_hot_1v71",     "ff", 1.71, 105, "low"),
    ("ss_hot_low_rc",   "ss", 1.71, 105, "low"),
    ("ss_cold_low_rc",  "ss", 1.71, -40, "low"),
    ("ff_hot_high_rc",  "ff", 1.71, 105, "high"),
    ("ff_cold_high_rc", "ff", 1.89, -40, "high"),
    ("sf_hot",          "sf", 1.71, 105, ""),
    ("sf_cold",         "sf", 1.89, -40, ""),
    ("fs_hot",          "fs", 1.71, 105, ""),
    ("fs_cold",         "fs", 1.89, -40, ""),
]

# the shortest bench of each block, and prbs for the limiter's eye
BENCHES = ["tia_ac", "tia_noise", "tia_loop", "powerup", "cal", "prbs"]

# figures in the table, worst over a bench's runs at one corner
COLUMNS = [
    ("zt_dbohm",         "tia_ac",    min),
    ("bw_mhz",           "tia_ac",    min),
    ("peaking_db",       "tia_ac",    max),
    ("vds_margin_mv",    "tia_ac",    min),
    ("limiter_gain",     "tia_ac",    min),
    ("in_rms_na",        "tia_noise", max),
    ("phase_margin_deg", "tia_loop",  min),
    ("settle_ns",        "powerup",   max),
    ("residual_ua",      "cal",       max),
    ("cal_time_ns",      "cal",       max),
    ("errors",           "prbs",      max),
    ("eye_mv",           "prbs",      min),
]

BENCH_LINE = re.compile(r"^(\w+) (\w+)(?: [^:]*)?: (.*)$")
ROW_LINE   = re.compile(r"^row (\w+), (met|missed) on the \w+: ")
FIGURE     = re.compile(r"^(\w+)=([-+0-9.eE]+)$")


class CrossedError(Exception):
    pass


# ----------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------

def corner_rows():
    """Binding rows that hold at every corner, by the locked limits."""
    limits = tomllib.loads(LIMITS.read_text())
    return {spec["name"] for spec in limits["spec"]
            if not spec.get("stretch") and "corners" not in spec}


def write_config(path):
    lines = ['# Written by measure/crossed.py for make crossed; not a sign-off.',
             'include = "signoff/cielinkrx.toml"',
             'name    = "crossed"']
    for name, process, vdd, temp, passives in CORNERS:
        lines += ["", "[[corner]]",
                  f'name    = "{name}"',
                  f'process = "{process}"',
                  f"vdd     = {vdd}",
                  f"temp    = {temp}"]
        if passives:
            lines += [f'res     = "{passives}"', f'cap     = "{passives}"']
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------
# Reading signoff's lines
# ----------------------------------------------------------------------

def read_output(text, corner, rows):
    """Worst figure of each column, and the binding rows and benches that failed.

    A bench that printed an error in place of figures is a failure of that
    corner, and its columns read None.
    """
    figures = {}
    failed = set()
    judged = set()
    for line in text.splitlines():
        row = ROW_LINE.match(line)
        if row:
            if row.group(1) in rows:
                judged.add(row.group(1))
                if row.group(2) == "missed":
                    failed.add(row.group(1))
            continue
        bench = BENCH_LINE.match(line)
        if not bench or bench.group(1) not in BENCHES:
            continue
        if bench.group(2) != corner:
            raise CrossedError(f"a line of corner {bench.group(2)} in the run of {corner}")
        items = [FIGURE.match(item.strip()) for item in bench.group(3).split(", ")]
        if not all(items):
            failed.add(f"{bench.group(1)} run")
            continue
        for figure in items:
            figures.setdefault((bench.group(1), figure.group(1)), []).append(
                float(figure.group(2)))
    worst = {}
    for name, bench, pick in COLUMNS:
        values = figures.get((bench, name))
        if not values and f"{bench} run" not in failed:
            raise CrossedError(f"{bench} printed no {name} at {corner}")
        worst[name] = pick(values) if values else None
    if not judged:
        raise CrossedError(f"signoff judged no row at {corner}")
    return worst, sorted(failed)


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def run_corner(config, corner, rows):
    out = OUT / corner
    command = ["signoff", "sim", str(config), *BENCHES, "--corner", corner,
               "--samples", "0", "--out", str(out)]
    print(" ".join(command), flush=True)
    run = subprocess.run(command, capture_output=True, text=True)
    (OUT / f"{corner}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise CrossedError(f"signoff sim ended with {run.returncode} at {corner}, "
                           f"see {OUT}/{corner}.log")
    return read_output(run.stdout, corner, rows)


def table(results):
    header = ["corner"] + [name for name, _, _ in COLUMNS] + ["failed"]
    lines = ["| " + " | ".join(header) + " |",
             "|" + "---|" * len(header)]
    for corner, (worst, missed) in results.items():
        cells = [corner] + ["failed" if worst[name] is None else f"{worst[name]:.4g}"
                            for name, _, _ in COLUMNS]
        cells.append(", ".join(missed) if missed else "none")
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="block benches at crossed corners")
    parser.add_argument("--corner", action="append",
                        help="one corner only (may repeat)")
    args = parser.parse_args()
    if shutil.which("signoff") is None:
        print("error: signoff is not on PATH", file=sys.stderr)
        return 1
    chosen = args.corner or [name for name, *_ in CORNERS]
    unknown = set(chosen) - {name for name, *_ in CORNERS}
    if unknown:
        print(f"error: no crossed corner {', '.join(sorted(unknown))}", file=sys.stderr)
        return 1

    config = OUT / "crossed.toml"
    write_config(config)
    rows = corner_rows()
    results = {}
    try:
        for corner in chosen:
            results[corner] = run_corner(config, corner, rows)
    except CrossedError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    text = table(results)
    (OUT / "crossed.md").write_text(text + "\n")
    print(text)
    missed = [corner for corner, (_, failed) in results.items() if failed]
    print(f"corners with a failure: {', '.join(missed) if missed else 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
