# ----------------------------------------------------------------------
# measure/runtime.py
# Time spent in each bench of a sign-off run
# ----------------------------------------------------------------------

import argparse
import sys
from collections import defaultdict
from pathlib import Path


def bench_seconds(out):
    """Wall seconds of the ngspice runs of each bench, summed.

    A run starts when its deck is written and ends with the last line of
    its log. Each run is one thread on a core of its own, so this is close
    to the processor time that the bench takes.
    """
    spec = Path(out) / "spec"
    totals = defaultdict(float)
    counts = defaultdict(int)
    for deck in sorted(spec.glob("*/*/run.sp")):
        log = deck.with_name("run.log")
        if not log.exists():
            raise FileNotFoundError(f"{deck.parent} has a deck but no log")
        bench = deck.parent.parent.name
        totals[bench] += max(0.0, log.stat().st_mtime - deck.stat().st_mtime)
        counts[bench] += 1
    if not totals:
        raise FileNotFoundError(f"no bench runs under {spec}")
    return totals, counts


def main():
    parser = argparse.ArgumentParser(description="time of each bench")
    parser.add_argument("out", help="sign-off output folder")
    args = parser.parse_args()
    try:
        totals, counts = bench_seconds(args.out)
    except FileNotFoundError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{'bench':<12} {'runs':>5} {'seconds':>9}")
    for bench in sorted(totals):
        print(f"{bench:<12} {counts[bench]:>5} {totals[bench]:>9.1f}")
    print(f"{'all':<12} {sum(counts.values()):>5} {sum(totals.values()):>9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
