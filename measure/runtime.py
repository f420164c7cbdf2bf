# ----------------------------------------------------------------------
# measure/runtime.py
# Time spent in each bench of a sign-off run
# ----------------------------------------------------------------------

import argparse
import sys
from collections import defaultdict
from pathlib import Path


def runs(out):
    """Bench name and deck of every run under a sign-off output folder."""
    spec = Path(out) / "spec"
    decks = sorted(spec.glob("*/*/run.sp"))
    if not decks:
        raise FileNotFoundError(f"no bench runs under {spec}")
    return [(deck.parent.parent.name, deck) for deck in decks]


def bench_seconds(out):
    """Wall seconds of the ngspice runs of each bench, summed.

    A run starts when its deck is written and ends with the last line of
    its log. Each run is one thread on a core of its own, so this is close
    to the processor time that the bench takes.
    """
    totals = defaultdict(float)
    counts = defaultdict(int)
    for bench, deck in runs(out):
        log = deck.with_name("run.log")
        if not log.exists():
            raise FileNotFoundError(f"{deck.parent} has a deck but no log")
        totals[bench] += max(0.0, log.stat().st_mtime - deck.stat().st_mtime)
        counts[bench] += 1
    return totals, counts


def command_seconds(out):
    """Wall seconds of each command bench, summed over its runs.

    A command run starts when signoff writes its command line and ends with
    the last line of its log. A sign-off with no command bench gives none.
    """
    totals = defaultdict(float)
    counts = defaultdict(int)
    for start in sorted((Path(out) / "spec").glob("*/*/command.log.cmd")):
        log = start.with_name("command.log")
        if not log.exists():
            raise FileNotFoundError(f"{start.parent} has a command but no log")
        bench = start.parent.parent.name
        totals[bench] += max(0.0, log.stat().st_mtime - start.stat().st_mtime)
        counts[bench] += 1
    return totals, counts


def extracted_runs(out):
    """Runs of each bench whose cells include a netlist extracted by Magic.

    signoff's own table names the receiver's rows as on the schematic while
    the limiter, comparator and bias are not drawn, so this count shows which
    runs had the drawn core put back.
    """
    counts = defaultdict(int)
    for bench, deck in runs(out):
        cells = deck.with_name("cells.spice")
        if not cells.exists():
            raise FileNotFoundError(f"{deck.parent} has a deck but no cells.spice")
        counts[bench] += "extracted by Magic" in cells.read_text()
    return counts


def main():
    parser = argparse.ArgumentParser(description="time of each bench")
    parser.add_argument("out", help="sign-off output folder")
    args = parser.parse_args()
    try:
        totals, counts = bench_seconds(args.out)
        extracted = extracted_runs(args.out)
        command_totals, command_counts = command_seconds(args.out)
    except FileNotFoundError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{'bench':<12} {'runs':>5} {'seconds':>9} {'extracted':>10}")
    for bench in sorted(totals):
        print(f"{bench:<12} {counts[bench]:>5} {totals[bench]:>9.1f} {extracted[bench]:>10}")
    print(f"{'all':<12} {sum(counts.values()):>5} {sum(totals.values()):>9.1f} "
          f"{sum(extracted.values()):>10}")

    # Commands run their own simulations, so only their time is shown
    if command_totals:
        print(f"{'command':<12} {'runs':>5} {'seconds':>9}")
        for bench in sorted(command_totals):
            print(f"{bench:<12} {command_counts[bench]:>5} {command_totals[bench]:>9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
