# ----------------------------------------------------------------------
# measure/run.py
# One corner or one calibration sample by hand
# ----------------------------------------------------------------------

import argparse
import shutil
import subprocess
import sys
from pathlib import Path
from time import monotonic

from . import eye, prbs
from .raw import find_plot, read_raw

CONFIG = "signoff/cielinkrx.toml"
BENCH  = Path(__file__).resolve().parent.parent / "bench"

# process and temperature of each corner of the specification
CORNERS = {
    ("tt", 27):   "tt",
    ("ss", 105):  "ss_hot",
    ("ss", -40):  "ss_cold",
    ("ff", -40):  "ff_cold",
}


def corner_name(process, temp):
    key = (process, int(round(temp)))
    if key not in CORNERS:
        known = ", ".join(f"CORNER={p} TEMP={t}" for p, t in CORNERS)
        raise SystemExit(f"error: no corner {process} at {temp:g} C; "
                         f"the corners are {known}")
    return CORNERS[key]


def signoff(*words):
    if shutil.which("signoff") is None:
        raise SystemExit("error: signoff is not on PATH")
    command = ["signoff", "sim", CONFIG, *words]
    print(" ".join(command), flush=True)
    result = subprocess.run(command)
    if result.returncode != 0:
        raise SystemExit(f"error: signoff sim ended with {result.returncode}")


def eye_plot(raw, png, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    record = find_plot(read_raw(raw), "Transient")
    time = record.scale.real
    output = (record["outp"] - record["outn"]).real
    stimulus = prbs.stimulus_of_run(BENCH / "prbs.spice", Path(raw).parent)
    period = stimulus.period
    result = eye.eye(time, output, stimulus.bits, stimulus.start, period,
                     3 * period)
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    span = 2 * period
    first = stimulus.start + result.phase - period
    for k in range(1, len(stimulus.bits) - 1):
        begin = first + k * period
        pick = (time >= begin) & (time <= begin + span)
        axes.plot((time[pick] - begin) * 1e9, output[pick] * 1e3,
                  color="tab:blue", linewidth=0.4, alpha=0.5)
    axes.axvline(period * 1e9, color="grey", linewidth=0.6)
    axes.set_xlabel("time in two bits (ns)")
    axes.set_ylabel("OUTP - OUTN (mV)")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)
    return result


def sim(args):
    name = corner_name(args.corner, args.temp)
    out = Path("build/sim") / name
    for bench in ("cal", "prbs"):
        print(f"== {bench} at {name}: started", flush=True)
        start = monotonic()
        signoff(bench, "--corner", name, "--samples", "0",
                "--out", str(out / bench))
        print(f"== {bench} at {name}: ended after {monotonic() - start:.0f} s",
              flush=True)
    raws = sorted(out.glob("prbs/spec/prbs/**/prbs.raw"))
    if not raws:
        raise SystemExit(f"error: no prbs.raw under {out}")
    png = out / f"eye_{name}.png"
    result = eye_plot(raws[0], png, f"make sim, {name}, extracted core")
    print(f"eye_mv = {result.height * 1e3:.4g}")
    print(f"errors = {result.errors}")
    print(f"eye plot: {png}")


def post_figures(folder):
    """Figures that measure.post prints for one cal run, by name."""
    result = subprocess.run([sys.executable, "-m", "measure.post", "cal",
                             "--folder", str(folder)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"error: no cal figures in {folder}:\n{result.stderr}")
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if not equals:
            raise SystemExit(f"error: unreadable line from measure.post: {line!r}")
        figures[name] = float(value)
    return figures


def sample_runs(out, seed):
    runs = sorted(out.glob(f"spec/cal/tt_imbalance_ua_*_sample_{seed}"))
    if len(runs) != 2:
        raise SystemExit(f"error: expected two runs of sample {seed} "
                         f"under {out}, found {len(runs)}")
    return runs


def cal(args):
    if args.seed < 1:
        raise SystemExit("error: SEED must be a whole number from 1")

    # Sample k of the mismatch run has seed k, and signoff runs at least two.
    out = Path("build/cal") / f"seed{args.seed}"
    signoff("cal", "--corner", "tt", "--samples", str(max(2, args.seed)),
            "--out", str(out))
    for folder in sample_runs(out, args.seed):
        print(f"== {folder.name}", flush=True)
        for name, value in post_figures(folder).items():
            print(f"{name} = {value:.4g}")


def mismatch(args):
    out = Path("build/mismatch")
    signoff("cal", "--corner", "tt", "--samples", str(args.seeds),
            "--out", str(out))
    print(f"{'seed':>4}  {'imbalance_ua':>12}  {'code':>4}  "
          f"{'residual_signed_ua':>18}  {'comparator_ua':>13}")
    worst = 0.0
    for seed in range(1, args.seeds + 1):
        for folder in sample_runs(out, seed):
            imbalance = float(folder.name.split("_")[3])
            figures = post_figures(folder)
            if "comparator_ua" not in figures:
                raise SystemExit(f"error: {folder} has no comparator offset, "
                                 "since its residual lies beyond the ramp")
            worst = max(worst, figures["residual_ua"])
            print(f"{seed:>4}  {imbalance:>12.1f}  {int(figures['code']):>4}  "
                  f"{figures['residual_signed_ua']:>18.3f}  "
                  f"{figures['comparator_ua']:>13.3f}")
    print(f"largest residual_ua = {worst:.4g}")


def main():
    parser = argparse.ArgumentParser(description="receiver runs by hand")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("sim")
    one.add_argument("--corner", default="tt")
    one.add_argument("--temp", type=float, default=27)
    sample = commands.add_parser("cal")
    sample.add_argument("--seed", type=int, default=1)
    seeds = commands.add_parser("mismatch")
    seeds.add_argument("--seeds", type=int, default=10)
    args = parser.parse_args()
    {"sim": sim, "cal": cal, "mismatch": mismatch}[args.command](args)


if __name__ == "__main__":
    sys.exit(main())
