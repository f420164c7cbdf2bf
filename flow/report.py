# ----------------------------------------------------------------------
# flow/report.py
# Routed calibration logic, slack at both corners and routing check
# ----------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
SCRIPT  = ROOT / "flow" / "run.sh"
WIDTHS  = (1, 2)
CORNERS = ("slow", "fast")
STAGE   = Path("sky130hd") / "cal_sar" / "base"

SLACK      = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------
# Timing reports
# ----------------------------------------------------------------------

def sections(text):
    """Header lines and named sections of a report written by flow/timing.tcl."""
    header = []
    found = {}
    current = None
    for line in text.splitlines():
        if line.startswith("== "):
            current = line[3:].strip()
            if current in found:
                raise FlowError(f"section {current} appears twice")
            found[current] = []
        elif current is None:
            header.append(line)
        else:
            found[current].append(line)
    if "end" not in found:
        raise FlowError("report has no end line, so it is truncated")
    if any(line.strip() for line in found["end"]):
        raise FlowError("text after the end line")
    return header, found


def section_slack(name, lines):
    """Worst slack of one section, every path ending with its slack."""
    slacks = []
    starts = 0
    for line in lines:
        if line.startswith("Startpoint:"):
            starts += 1
        elif "slack" in line:
            match = SLACK.match(line)
            if not match:
                raise FlowError(f"unparsed slack line in {name}: {line.strip()!r}")
            slacks.append(float(match.group(1)))
        elif "No paths found" in line:
            raise FlowError(f"no paths in {name}")
    if not slacks:
        raise FlowError(f"no slack in {name}")
    if starts != len(slacks):
        raise FlowError(f"{starts} paths but {len(slacks)} slacks in {name}")
    return min(slacks)


def parse_timing(text, corner):
    """Setup and hold slack, in ns, of one corner's report."""
    header, found = sections(text)
    if f"corner {corner}" not in header:
        raise FlowError(f"report is not of the {corner} corner")
    for name in ("setup", "hold", "unconstrained"):
        if name not in found:
            raise FlowError(f"no {name} section")
    loose = [line.strip() for line in found["unconstrained"] if line.strip()]
    if loose:
        raise FlowError(f"unconstrained endpoints: {loose[0]}")
    return {"setup": section_slack("setup", found["setup"]),
            "hold":  section_slack("hold",  found["hold"])}


def worse_case(slacks):
    """Worse setup and hold slack over widths and corners, each with its case.

    slacks is keyed by (channels, corner).
    """
    cases = [(channels, corner) for channels in WIDTHS for corner in CORNERS]
    missing = [f"{corner} of {channels} channel{'s' if channels > 1 else ''}"
               for channels, corner in cases if (channels, corner) not in slacks]
    if missing:
        raise FlowError(f"no timing of {', '.join(missing)}")
    worse = {}
    for check in ("setup", "hold"):
        case = min(cases, key=lambda key: slacks[key][check])
        worse[check] = (slacks[case][check], case)
    return worse


# ----------------------------------------------------------------------
# Routing check
# ----------------------------------------------------------------------

def parse_drc(text):
    """Count of violations in the detailed router's DRC report.

    Each entry is a type line, a sources line, an optional congestion
    line and a box line. An entry cut short is a truncated report.
    """
    count = 0
    expected = "type"
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:") and expected == "type":
            expected = "srcs"
        elif stripped.startswith("srcs:") and expected == "srcs":
            expected = "bbox"
        elif stripped.startswith("congestion information:") and expected == "bbox":
            continue
        elif re.match(r"^bbox = \(.*\) - \(.*\) on Layer \S+$", stripped) and expected == "bbox":
            count += 1
            expected = "type"
        else:
            raise FlowError(f"unparsed line in the DRC report: {stripped!r}")
    if expected != "type":
        raise FlowError("DRC report ends inside an entry, so it is truncated")
    return count


def routed_violations(report, log):
    """Violations in the report, which must agree with the router's last count."""
    count = parse_drc(report)
    counts = VIOLATIONS.findall(log)
    if not counts:
        raise FlowError("the router's log has no count of violations")
    if int(counts[-1]) != count:
        raise FlowError(f"DRC report holds {count} violations, the router counted {counts[-1]}")
    return count


def most_violations(counts):
    """Larger routing violation count over widths, keyed by channels."""
    missing = [str(channels) for channels in WIDTHS if channels not in counts]
    if missing:
        raise FlowError(f"no routing check of width {', '.join(missing)}")
    return max(counts[channels] for channels in WIDTHS)


def cell_count(report_log):
    """Cells of the routed logic, and the total with fill and tap cells."""
    total = fill = tap = None
    for line in report_log.splitlines():
        match = re.match(r"^\s*(Total|Fill cell|Tap cell)\s+(\d+)\s+[\d.]+\s*$", line)
        if match:
            value = int(match.group(2))
            if match.group(1) == "Total":
                total = value
            elif match.group(1) == "Fill cell":
                fill = value
            else:
                tap = value
    if total is None:
        raise FlowError("no cell report in the final log")
    return total - (fill or 0) - (tap or 0), total


# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text()


def run_flows(work):
    """Stock flow of every width, side by side on one core each."""
    runs = {}
    for channels in WIDTHS:
        runs[channels] = subprocess.Popen(
            ["bash", str(SCRIPT), str(work / f"channels_{channels}"), str(channels)],
            cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    errors = []
    for channels, run in runs.items():
        stdout, stderr = run.communicate()
        if run.returncode != 0:
            errors.append(f"width {channels}: {(stderr.strip() or stdout.strip())[-400:]}")
    if errors:
        raise FlowError("flow failed: " + "; ".join(errors))


def read_width(folder):
    """Slack of each corner, violations, cell counts and flow time of one width."""
    slacks = {corner: parse_timing(read(folder / "timing" / f"{corner}.rpt"), corner)
              for corner in CORNERS}
    violations = routed_violations(read(folder / "reports" / STAGE / "5_route_drc.rpt"),
                                   read(folder / "logs" / STAGE / "5_2_route.log"))
    cells = cell_count(read(folder / "logs" / STAGE / "6_report.log"))
    seconds = read(folder / "flow_time.txt").split()[-1]
    return slacks, violations, cells, seconds


def main():
    parser = argparse.ArgumentParser(description="routed logic, slack and routing check")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args()
    try:
        if not args.out:
            raise FlowError("no run folder: give --out or set SIGNOFF_DIR")
        work = Path(args.out).resolve() / "flow"
        # A stale work folder would let the stock flow skip its stages
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)
        run_flows(work)
        slacks = {}
        violations = {}
        widths = {}
        for channels in WIDTHS:
            corners, count, cells, seconds = read_width(work / f"channels_{channels}")
            for corner in CORNERS:
                slacks[(channels, corner)] = corners[corner]
            violations[channels] = count
            widths[channels] = (cells, seconds)
        worse = worse_case(slacks)
        most = most_violations(violations)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for channels in WIDTHS:
        (logic_cells, all_cells), seconds = widths[channels]
        for corner in CORNERS:
            print(f"{channels} channel{'s' if channels > 1 else ''}, corner {corner}: "
                  f"setup slack {slacks[(channels, corner)]['setup']:.3f} ns, "
                  f"hold slack {slacks[(channels, corner)]['hold']:.3f} ns", file=sys.stderr)
        print(f"{channels} channel{'s' if channels > 1 else ''}: {logic_cells} cells without "
              f"fill and tap cells, {all_cells} in all, {violations[channels]} routing "
              f"violations; stock flow {seconds} s", file=sys.stderr)
    print(f"setup_slack_ns = {worse['setup'][0]:.3f}")
    print(f"hold_slack_ns = {worse['hold'][0]:.3f}")
    print(f"violations = {most}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
