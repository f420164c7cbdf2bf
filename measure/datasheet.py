# ----------------------------------------------------------------------
# measure/datasheet.py
# Datasheet and README results from a sign-off run
# ----------------------------------------------------------------------

import argparse
import csv
import json
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import ac, offset, post, prbs, runtime
from .ac import MeasureError
from .raw import RawFileError, find_plot, read_raw
from .run import eye_plot

RUN          = "build/signoff/cielinkrx"
BLOCK_RUNS   = "build/signoff"
COMMIT_FILE  = "build/logs/signoff_commit.txt"
RECORD       = "model/records/imbalance_tt.csv"
CROSSTALK    = "measure/records/crosstalk.csv"
CONFIG       = "signoff/cielinkrx.toml"
TEMPLATE     = "doc/datasheet.template.md"
OUTPUT       = "doc/datasheet.md"
README       = "README.md"
FIXTURE      = "bench/fixture.spice"
CLOCK        = "bench/clock.spice"
STARTUP      = "bench/startup.spice"
POWERUP      = "bench/powerup.spice"
CALIBRATION  = "bench/calibration.spice"
LOGIC        = "rtl/cal_sar.sv"
GDS_FOLDER   = "build/gds"

# drawn blocks, each with its configuration of kind analog
BLOCKS = {
    "core":       ("Core (TIA and DAC)", "core"),
    "limiter":    ("Limiter",            "limiter"),
    "comparator": ("Comparator",         "comparator"),
    "bias":       ("Bias block",         "bias block"),
}

# drawn macros, each with its configuration of kind analog
MACROS = {
    "macro":      ("cielinkrx",      "Receiver macro",    "receiver macro"),
    "macro_dual": ("cielinkrx_dual", "Two-channel macro", "two-channel macro"),
}
LEF_FOLDER = "build/lef"

README_START = "<!-- results: written by make datasheet -->"
README_END   = "<!-- end of results -->"
LAYOUT_START = "<!-- layout plots: written by make datasheet -->"
LAYOUT_END   = "<!-- end of layout plots -->"

RECORD_COLUMNS = ["imbalance_ua", "code", "cal_done", "cal_range", "residual_ua"]
MODEL_BENCHES  = ("model", "logic", "flow")
CAL_IMBALANCE  = 8.0
FIGURE_SIZE    = (5, 3.4)
FIGURE_DPI     = 100
LINE_WIDTH     = 79

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}

PLOT_NAMES = {
    "tia_ac":   "datasheet_tia_ac.png",
    "eye":      "datasheet_eye.png",
    "cal":      "datasheet_cal.png",
    "residual": "datasheet_residual.png",
    "sleep":    "datasheet_sleep.png",
}
POWER_DOWN_ROWS = ("powerdown_current", "powerdown_current_corners",
                   "powerdown_rails", "wakeup", "wakeup_residual_offset")
DUAL_BENCHES    = ("dual_cal", "dual")


class DatasheetError(Exception):
    pass


# ----------------------------------------------------------------------
# Small readers
# ----------------------------------------------------------------------

def need(path, what):
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{what} {path} does not exist")
    return path


def read_text(path, what):
    return need(path, what).read_text()


def read_commit(path):
    text = read_text(path, "commit file").strip()
    if not re.fullmatch(r"[0-9a-f]{7,40}(-dirty)?", text):
        raise DatasheetError(f"{path} holds {text!r}, not a short commit hash")
    return text


def listing(words):
    words = list(words)
    if len(words) < 2:
        return "".join(words)
    return f"{', '.join(words[:-1])} and {words[-1]}"


def spice_number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?\w*",
                         text.strip().lower())
    if not found:
        raise DatasheetError(f"{text!r} is not a SPICE number")
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)


def element(text, name, source):
    """Words of the first card of a SPICE element, without its name."""
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == name.lower():
            return words[1:]
    raise DatasheetError(f"{source} has no element {name}")


def parameter(text, name, source):
    found = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", text, re.M | re.I)
    if not found:
        raise DatasheetError(f"{source} has no .param {name}")
    return found.group(1)


# ----------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------

def merge(base, extra):
    merged = dict(base)
    for key, value in extra.items():
        if isinstance(value, list) and isinstance(merged.get(key), list):
            merged[key] = merged[key] + value
        elif isinstance(value, dict) and isinstance(merged.get(key), dict):
            merged[key] = merge(merged[key], value)
        else:
            merged[key] = value
    return merged


def load_config(path, root=Path(".")):
    """A sign-off configuration with its include read in first."""
    text = read_text(root / path, "configuration")
    try:
        config = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    include = config.pop("include", None)
    if include:
        config = merge(load_config(include, root), config)
    return config


# ----------------------------------------------------------------------
# Specification rows
# ----------------------------------------------------------------------

@dataclass
class Row:
    name:    str
    about:   str
    bench:   str
    figure:  str
    unit:    str
    limit:   str
    worst:   str
    where:   str
    status:  str
    corners: list
    sense:   str
    values:  dict = field(default_factory=dict)

    @property
    def measured(self):
        return any(self.values.values())


def read_values(path):
    values = {}
    with open(need(path, "values file"), newline="") as handle:
        reader = csv.DictReader(handle)
        expected = ["row", "where", "value", "unit", "netlist"]
        if reader.fieldnames != expected:
            raise DatasheetError(f"{path} has columns {reader.fieldnames}, "
                                 f"not {expected}")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise DatasheetError(f"{path}: unreadable value "
                                     f"{line['value']!r} of {line['row']}") from None
            values.setdefault(line["row"], []).append((line["where"], value))
    return values


def read_table(path):
    lines = [line for line in read_text(path, "spec table").splitlines()
             if line.startswith("|")]
    if len(lines) < 2:
        raise DatasheetError(f"{path} holds no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    for column in ("Row", "Limit", "Worst", "Unit", "Where", "Status"):
        if column not in header:
            raise DatasheetError(f"{path} has no column {column}")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise DatasheetError(f"{path}: unreadable line {line!r}")
        rows.append(dict(zip(header, cells)))
    return rows


def clean_status(status):
    """signoff's status without its netlist label, which the run folders replace."""
    status = re.sub(r" on the [^()]+?(?=\s*\(|$)", "", status.strip())
    return re.sub(r"\s*\((\w+)\)$", r", \1", status)


def spec_rows(config, table, values, conditions=None):
    """Rows of the configuration, with signoff's table and every value, and
    the conditions of a bench added to the text of its rows."""
    conditions = conditions or {}
    corners = [corner["name"] for corner in config.get("corner", [])]
    typical = [corner["name"] for corner in config.get("corner", [])
               if corner.get("process") == "tt"]
    specs = config.get("spec", [])
    if not corners or not specs:
        raise DatasheetError("the configuration has no corners or no spec rows")
    if len(table) != len(specs):
        raise DatasheetError(f"the run's table has {len(table)} rows and the "
                             f"configuration {len(specs)}")
    rows = []
    for spec, line in zip(specs, table):
        if line["Row"] != spec["about"]:
            raise DatasheetError(f"the run's table holds {line['Row']!r} "
                                 f"where the configuration has {spec['about']!r}")
        sense = "max" if "max" in spec else "min" if "min" in spec else "none"
        # A mismatch row runs its samples at the typical corner only.
        held = spec.get("corners", typical if "samples" in spec else corners)
        bench = spec["figure"].split(".")[0]
        about = spec["about"]
        if bench in conditions:
            about = f"{about} ({conditions[bench]})"
        row = Row(spec["name"], about, bench,
                  spec["figure"], spec.get("unit", ""), line["Limit"],
                  line["Worst"], line["Where"], clean_status(line["Status"]),
                  held, sense)
        for where, value in values.get(spec["name"], []):
            corner = where.split()[0]
            if corner not in corners:
                raise DatasheetError(f"{spec['name']} has a value at {where!r}, "
                                     "which is no corner")
            row.values.setdefault(corner, []).append(value)
        # signoff reports a row without a limit at its first corner, so the
        # largest value is taken here instead.
        if sense == "none" and row.measured:
            corner = max(row.values, key=lambda name: max(row.values[name]))
            row.worst = number(max(row.values[corner]))
            row.where = corner
        rows.append(row)
    unknown = set(values) - {row.name for row in rows}
    if unknown:
        raise DatasheetError(f"values of rows that the configuration lacks: "
                             f"{', '.join(sorted(unknown))}")
    return rows


def unmeasured_rows(config):
    """Rows of a configuration whose run has no spec table at all."""
    corners = [corner["name"] for corner in config.get("corner", [])]
    rows = []
    for spec in config.get("spec", []):
        if "min" in spec:
            limit, sense = f"at least {spec['min']:g}", "min"
        elif "max" in spec:
            limit, sense = f"at most {spec['max']:g}", "max"
        else:
            limit, sense = "no limit", "none"
        rows.append(Row(spec["name"], spec["about"], spec["figure"].split(".")[0],
                        spec["figure"], spec.get("unit", ""), limit, "", "",
                        "not measured", spec.get("corners", corners), sense))
    return rows


def number(value):
    if abs(value) >= 1e4:
        return f"{value:.0f}"
    return f"{value:.4g}"


def worst_of(values, sense):
    return min(values) if sense == "min" else max(values)


def corner_cell(row, corner):
    if corner in row.values:
        return number(worst_of(row.values[corner], row.sense))
    if corner in row.corners and row.measured:
        return "not measured"
    return ""


def worst_cell(row):
    return row.worst if row.measured else "not measured"


def status_cell(row):
    if row.measured or row.status.startswith("not measured"):
        return row.status
    return "not measured"


def table_lines(header, body):
    lines = ["| " + " | ".join(header) + " |",
             "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cells) + " |" for cells in body]
    return lines


def results_table(rows, corners):
    header = ["Row", "Unit", "Limit", *corners, "Worst", "Where", "Status"]
    body = [[row.about, row.unit, row.limit,
             *[corner_cell(row, corner) for corner in corners],
             worst_cell(row), row.where if row.measured else "",
             status_cell(row)]
            for row in rows]
    return table_lines(header, body)


def where_text(row):
    every = [value for values in row.values.values() for value in values]
    if len(row.values) > 1 and len(set(every)) == 1:
        return "every corner"
    return row.where


def readme_table(rows):
    body = []
    for row in rows:
        unit = f" {row.unit}" if row.unit else ""
        limit = row.limit if row.limit == "no limit" else f"{row.limit}{unit}"
        if "stretch" in row.status:
            limit = f"{limit} (stretch)"
        if row.measured:
            body.append([row.about, limit, f"{row.worst}{unit}",
                         where_text(row), row.bench])
        else:
            body.append([row.about, limit, "not measured", "", row.bench])
    return table_lines(["Row", "Limit", "Worst", "Where", "Bench"], body)


# ----------------------------------------------------------------------
# Netlists of the runs
# ----------------------------------------------------------------------

def run_netlists(run):
    """Runs of each bench and how many of them simulated a top cell
    extracted flat."""
    try:
        totals = {}
        for bench, _ in runtime.runs(run):
            totals[bench] = totals.get(bench, 0) + 1
        return totals, dict(runtime.extracted_runs(run))
    except FileNotFoundError as error:
        raise DatasheetError(str(error)) from None


def netlist_label(bench, totals, extracted):
    count, done = totals.get(bench, 0), extracted.get(bench, 0)
    if count == 0:
        raise DatasheetError(f"the run has no runs of bench {bench}")
    if done == count:
        return "whole macro extracted"
    if done == 0:
        return "each block extracted on its own"
    return f"whole macro extracted in {done} of {count} runs"


def signoff_labels(path):
    """The netlist labels that signoff gives the rows in values.csv."""
    with open(need(path, "values file"), newline="") as handle:
        return sorted({line["netlist"] for line in csv.DictReader(handle)
                       if line.get("netlist")})


def netlist_sentence(totals, extracted, labels, cells):
    count, done = sum(totals.values()), sum(extracted.values())
    names = listing(cells)
    if done == count:
        text = (f"In all {count} deck runs of this sign-off run the macro is "
                f"its top cell extracted flat by Magic, blocks and the wires "
                f"between them included.")
    else:
        apart = ", ".join(f"{bench} {totals[bench] - extracted.get(bench, 0)} of {totals[bench]}"
                          for bench in sorted(totals)
                          if extracted.get(bench, 0) != totals[bench])
        text = (f"In {done} of the {count} deck runs of this sign-off run the "
                f"macro is its top cell extracted flat by Magic, blocks and the "
                f"wires between them included. The others ({apart}) place the "
                f"blocks one by one, each the netlist extracted from its own "
                f"layout.")
    text += (f" Every listed cell ({names}) has a layout, and the model bench's "
             "transistor runs use the same extracted netlists.")
    if labels:
        quoted = [f"'{label}'" for label in labels]
        text += (f" signoff's own values file gives the rows the netlist "
                 f"label {listing(quoted)}.")
    return text


# ----------------------------------------------------------------------
# Core run
# ----------------------------------------------------------------------

def read_report(run):
    try:
        return json.loads(read_text(Path(run) / "report.json", "report"))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{run}/report.json: {error}") from None


def check_text(report, name):
    check = report.get("checks", {}).get(name)
    if check is None:
        return "not run"
    items = "; ".join(item["text"] for item in check.get("items", []))
    return f"{check['status']}, {items}" if items else check["status"]


def shared_inputs(report, other):
    """Committed files that both runs read, and those that differ."""
    mine, theirs = report.get("inputs", {}), other.get("inputs", {})
    shared = [name for name in mine
              if name in theirs and not name.startswith("build/")]
    return shared, [name for name in shared if mine[name] != theirs[name]]


def row_results(rows, corners, suffix=""):
    """A check table's line for each row: status, worst and every corner."""
    body = []
    for row in rows:
        if not row.measured:
            body.append([row.about, "not measured"])
            continue
        cells = ", ".join(f"{corner} {corner_cell(row, corner)}"
                          for corner in corners if corner in row.values)
        body.append([row.about, f"{row.status}, worst {row.worst} {row.unit} at "
                     f"{row.where} ({cells} {row.unit}){suffix}"])
    return body


def block_section(name, block_run, block_config, receiver_report, corners,
                  conditions=None):
    """Checks and rows of a drawn block's own sign-off run."""
    report = read_report(block_run)
    area = report.get("figures", {}).get(f"{name}.area_um2")
    if area is None:
        raise DatasheetError(f"{block_run}/report.json has no {name}.area_um2")
    skipped = report.get("not_run", [])
    intro = [f"The {BLOCKS[name][1]}'s own sign-off run ended {report['verdict']}."]
    if skipped:
        intro.append(f"It did not run {listing(skipped)}.")
    shared, differ = shared_inputs(report, receiver_report)
    if differ:
        intro.append(f"It read other versions of {listing(differ)} than the "
                     "receiver's run.")
    elif shared:
        intro.append("It read the same schematic files as the receiver's run.")
    intro.append(f"The other blocks of its benches are schematics. Its checks "
                 "and rows are listed below.")

    body = [[f"Area ({name}.area_um2)", f"{area:.0f} um2"],
            ["Magic DRC and the kit's KLayout deck", check_text(report, "drc")],
            ["LVS in netgen", check_text(report, "lvs")]]
    if "spec" in skipped:
        rows = unmeasured_rows(block_config)
        for row in rows:
            body.append([row.about, "not measured, the block's run did not "
                         "run its spec rows"])
    else:
        spec = Path(block_run) / "spec"
        rows = spec_rows(block_config, read_table(spec / "table.md"),
                         read_values(spec / "values.csv"), conditions)
        body += row_results(rows, corners, f", {name} extracted")
    return " ".join(intro), table_lines(["Check", "Result"], body), rows


# ----------------------------------------------------------------------
# Model record
# ----------------------------------------------------------------------

@dataclass
class Record:
    description: str
    commit:      str
    imbalance:   np.ndarray
    code:        np.ndarray
    cal_done:    np.ndarray
    cal_range:   np.ndarray
    residual:    np.ndarray


def read_record(path):
    lines = read_text(path, "model record").splitlines()
    found = re.fullmatch(r"# (.+), made by make imbalance from commit (\S+)",
                         lines[0] if lines else "")
    if not found:
        raise DatasheetError(f"{path} does not begin with '# <description>, "
                             "made by make imbalance from commit <hash>'")
    reader = csv.reader(lines[1:])
    header = next(reader, None)
    if header != RECORD_COLUMNS:
        raise DatasheetError(f"{path} has columns {header}, not {RECORD_COLUMNS}")
    try:
        table = np.array([[float(cell) for cell in line]
                          for line in reader if line], dtype=float)
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(RECORD_COLUMNS):
        raise DatasheetError(f"{path} holds fewer than two complete lines")
    flags = table[:, 2:4]
    if not np.all((flags == 0) | (flags == 1)):
        raise DatasheetError(f"{path}: cal_done and cal_range must be 0 or 1")
    return Record(found.group(1), found.group(2), *table.T)


# ----------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------

def figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def transient(raw):
    try:
        return find_plot(read_raw(raw), "Transient")
    except RawFileError as error:
        raise DatasheetError(f"{raw}: {error}") from None


def tia_ac_plot(raws, png, title):
    """Differential transimpedance of each corner, raws by corner name."""
    plt = figure()
    from matplotlib import ticker
    fig, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=FIGURE_DPI)
    for corner, raw in raws.items():
        try:
            plot = find_plot(read_raw(raw), "AC")
            freq, zt = post.transimpedance(plot, "v(xdut.tiap)", "v(xdut.tian)")
            gain = ac.db(zt)
        except (RawFileError, MeasureError) as error:
            plt.close(fig)
            raise DatasheetError(f"{raw}: {error}") from None
        axes.semilogx(freq, gain, linewidth=1, label=corner)
    axes.xaxis.set_major_formatter(ticker.EngFormatter(sep=""))
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("transimpedance (dBOhm)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def code_trace(record):
    half = record["cal_en"].real.max() / 2
    bits = [record[f"code{bit}"].real for bit in range(7)]
    return np.array([offset.code_from_levels(levels, half)
                     for levels in zip(*bits)])


def cal_plot(raw, png, title):
    record = transient(raw)
    try:
        time = record.scale.real * 1e9
        code = code_trace(record)
        output = (record["outp"] - record["outn"]).real * 1e3
        enable = record["cal_en"].real
        done = record["cal_done"].real
    except RawFileError as error:
        raise DatasheetError(f"{raw}: {error}") from None
    plt = figure()
    fig, (top, middle, bottom) = plt.subplots(3, 1, sharex=True,
                                              figsize=FIGURE_SIZE, dpi=FIGURE_DPI)
    top.plot(time, output, linewidth=0.6)
    top.set_ylabel("OUTP - OUTN\n(mV)", fontsize=8)
    middle.step(time, code, where="post", linewidth=0.8)
    middle.set_ylabel("CODE", fontsize=8)
    bottom.plot(time, enable, linewidth=0.8, label="CAL_EN")
    bottom.plot(time, done, linewidth=0.8, label="CAL_DONE")
    bottom.set_ylabel("level (V)", fontsize=8)
    bottom.set_xlabel("time (ns)")
    bottom.legend(fontsize=7, loc="center right")
    top.set_title(title, fontsize=9)
    for axes in (top, middle, bottom):
        axes.tick_params(labelsize=7)
        axes.grid(True, linewidth=0.3)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def residual_plot(record, png, title):
    plt = figure()
    fig, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=FIGURE_DPI)
    inside = record.cal_range == 0
    axes.plot(record.imbalance[inside], record.residual[inside], "o",
              markersize=3, label="CAL_RANGE low")
    axes.plot(record.imbalance[~inside], record.residual[~inside], "x",
              color="tab:red", markersize=5, label="CAL_RANGE high")
    unfinished = record.cal_done == 0
    if unfinished.any():
        axes.plot(record.imbalance[unfinished], record.residual[unfinished],
                  "s", markerfacecolor="none", color="black", markersize=6,
                  label="CAL_DONE low")
    axes.set_xlabel("photodiode imbalance (uA)")
    axes.set_ylabel("residual offset (uA)")
    axes.set_title(textwrap.fill(title, 70), fontsize=8)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def eye_run_plot(raw, png, title):
    try:
        eye_plot(raw, png, title)
    except (RawFileError, MeasureError) as error:
        raise DatasheetError(f"{raw}: {error}") from None


def nearest_cal_run(run, corner="tt", target=CAL_IMBALANCE):
    found = []
    for folder in (Path(run) / "spec" / "cal").glob(f"{corner}_imbalance_ua_*"):
        match = re.fullmatch(rf"{corner}_imbalance_ua_(-?[\d.]+)", folder.name)
        if match:
            found.append((abs(float(match.group(1)) - target),
                          -float(match.group(1)), folder))
    if not found:
        raise DatasheetError(f"{run} has no cal run at {corner}")
    _, negative, folder = min(found)
    return folder, -negative


# ----------------------------------------------------------------------
# Bench conditions
# ----------------------------------------------------------------------

def engineering(value, unit):
    for scale, prefix in ((1e9, "G"), (1e6, "M"), (1e3, "k"), (1, ""),
                          (1e-3, "m"), (1e-6, "u"), (1e-9, "n"),
                          (1e-12, "p"), (1e-15, "f")):
        if abs(value) >= scale * 0.999:
            return f"{value / scale:.4g} {prefix}{unit}"
    return f"{value:.4g} {unit}"


@dataclass
class Bench:
    photodiode_farad:  float
    photocurrent:      float
    reference:         float
    reference_farad:   float
    load_farad:        float
    clock_hz:          float
    clock_ohm:         float
    clock_edge:        float
    enable_delay:      float


def supply_ramp_end(text, source):
    """Time at which a deck's vdd source reaches {vdd}."""
    ramp = " ".join(element(text, "vdd", source))
    ramp_end = re.findall(r"([\d.]+[a-z]*)\s+\{vdd\}", ramp)
    if not ramp_end:
        raise DatasheetError(f"{source}: the supply ramp has no end point")
    return spice_number(ramp_end[-1])


def bench_conditions(root=Path(".")):
    fixture = read_text(root / FIXTURE, "fixture")
    clock = read_text(root / CLOCK, "clock")
    startup = read_text(root / STARTUP, "start-up bench")
    calibration = read_text(root / CALIBRATION, "calibration bench")

    # Enable delay is enable_rise, begin plus its offset, less the ramp end.
    found = re.search(r"\.param\s+enable_rise\s*=\s*\{begin\s*\+\s*(\S+)\}",
                      calibration, re.I)
    if not found:
        raise DatasheetError(f"{CALIBRATION} has no enable_rise after begin")
    enable = (spice_number(parameter(startup, "begin", STARTUP))
              + spice_number(found.group(1)) - supply_ramp_end(startup, STARTUP))

    pulse = " ".join(element(clock, "vclock", CLOCK))
    period = re.search(r"pulse\((.*)\)", pulse, re.I)
    if not period:
        raise DatasheetError(f"{CLOCK}: vclock is not a pulse")
    return Bench(
        photodiode_farad = spice_number(element(fixture, "cphotop", FIXTURE)[2]),
        photocurrent     = spice_number(parameter(fixture, "photocurrent", FIXTURE)),
        reference        = spice_number(element(fixture, "iref", FIXTURE)[-1]),
        reference_farad  = spice_number(element(fixture, "creference", FIXTURE)[2]),
        load_farad       = spice_number(element(fixture, "cloadp", FIXTURE)[2]),
        clock_hz         = 1 / spice_number(period.group(1).split()[-1]),
        clock_ohm        = spice_number(element(clock, "rclock", CLOCK)[2]),
        clock_edge       = spice_number(parameter(clock, "clock_edge", CLOCK)),
        enable_delay     = enable,
    )


# The locked rows of the powerup bench name neither its ramp nor its clock.
def powerup_conditions(root=Path(".")):
    deck = read_text(root / POWERUP, "powerup bench")
    ramp = supply_ramp_end(deck, POWERUP)
    if [word.upper() for word in element(deck, "rclock", POWERUP)[:2]] != ["VDD", "CLK"]:
        raise DatasheetError(f"{POWERUP}: CLK is not held at VDD")
    return {"powerup": f"{engineering(ramp, 's')} ramp, "
                       "CLK held high"}


def conditions_table(bench):
    body = [
        ["Photodiode capacitance, each, cathode at VDD",
         engineering(bench.photodiode_farad, "F")],
        ["Mean photocurrent, each photodiode",
         engineering(bench.photocurrent, "A")],
        ["Reference current into IREF",
         f"{engineering(bench.reference, 'A')}, with "
         f"{engineering(bench.reference_farad, 'F')} on IREF"],
        ["Load on OUTP and on OUTN", engineering(bench.load_farad, "F")],
        ["Clock CLK", f"{engineering(bench.clock_hz, 'Hz')} through "
         f"{engineering(bench.clock_ohm, 'Ohm')}, "
         f"{engineering(bench.clock_edge, 's')} edges"],
        ["Data of the PRBS bench", f"{prbs.BITS} bits of PRBS7 at "
         f"{engineering(1 / prbs.PERIOD, 'b/s')}, "
         f"{engineering(prbs.SWING, 'A')} peak to peak differential, "
         f"{engineering(prbs.EDGE, 's')} edges"],
    ]
    return table_lines(["Condition", "Value"], body)


def corners_table(config):
    body = []
    for corner in config["corner"]:
        body.append([corner["name"], corner["process"], f"{corner['vdd']:g}",
                     f"{corner['temp']:g}", corner.get("res", "typical"),
                     corner.get("cap", "typical")])
    return table_lines(["Corner", "Process", "Supply (V)", "Temperature (C)",
                        "R", "C"], body)


def logic_codes(root=Path(".")):
    text = read_text(root / LOGIC, "logic")
    codes = {}
    for name in ("CODE_MIDDLE", "CODE_HIGH"):
        found = re.search(rf"{name}\s*=\s*(\d+)'b([01]+)", text)
        if not found:
            raise DatasheetError(f"{LOGIC} has no {name}")
        codes[name] = (int(found.group(1)), int(found.group(2), 2))
    return codes


# ----------------------------------------------------------------------
# Supply current
# ----------------------------------------------------------------------

def supply_sources(deck):
    """Current sources on VDD and the other sources of a flattened deck."""
    on_supply, others, logic = [], [], False
    for line in read_text(deck, "deck").splitlines():
        words = line.split()
        if not words or words[0].startswith((".", "*", "+")):
            continue
        name = words[0].lower()
        if name[0] == "i" and "vdd" in (words[1].lower(), words[2].lower()):
            on_supply.append(name)
        elif name[0] == "v" and name != "vdd":
            others.append(name)
        elif name[0] == "a":
            logic = True
    return on_supply, others, logic


def supply_section(run, rows, bench):
    row = next((row for row in rows if row.name == "supply_current"), None)
    if row is None:
        raise DatasheetError("the configuration has no supply_current row")
    if not row.measured:
        value = "is not measured in this run"
    else:
        corner = next(iter(row.values))
        value = (f"is {number(worst_of(row.values[corner], row.sense))} "
                 f"{row.unit} at {corner} in this run")
    on_supply, others, logic = supply_sources(
        Path(run) / "spec" / "prbs" / "tt" / "run.sp")
    mean = 2 * bench.photocurrent + bench.reference
    text = [f"The supply current is the mean current of the source vdd over "
            f"the {prbs.BITS} bits of the PRBS bench, and {value}."]
    text.append(f"That bench connects the current sources "
                f"{listing(on_supply)} to VDD, so the figure includes both "
                f"mean photocurrents and IREF, "
                f"{engineering(mean, 'A')} in all, while the data currents of "
                "the two photodiodes cancel in the sum.")
    unpowered = (f"The sources {listing(others)} drive the clock and the "
                 "control inputs from outside VDD")
    if logic:
        unpowered += ", and the logic runs in d_cosim"
    text.append(unpowered + ", so none of their current is counted.")
    return " ".join(text)


# ----------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------

def readme_block(text, heading, what):
    """Text of a README section, from its heading to the next one."""
    found = re.search(rf"^## {re.escape(heading)}\n(.*?)(?=^## |\Z)", text,
                      re.M | re.S)
    if not found:
        raise DatasheetError(f"{README} has no section '{heading}' for the {what}")
    return found.group(1)


def readme_parts(text):
    """Diagrams and port tables of the single and two-channel macros."""
    design = readme_block(text, "1 Design", "block diagrams")
    diagrams = re.findall(r"^```\n.*?^```$", design, re.M | re.S)
    if len(diagrams) != 2:
        raise DatasheetError(f"{README} section 1 has {len(diagrams)} diagrams, "
                             "not one for each macro")
    operation = readme_block(text, "4 Operation", "port tables")
    pins = re.findall(r"^\| Port \|.*?(?=\n\n|\Z)", operation, re.M | re.S)
    if len(pins) != 2:
        raise DatasheetError(f"{README} section 4 has {len(pins)} port tables, "
                             "not one for each macro")
    return diagrams[0], pins[0], diagrams[1], pins[1]


def rewrite_readme(text, block, start_marker=README_START, end_marker=README_END):
    """README with a generated block between two markers replaced."""
    start = text.find(start_marker)
    end = text.find(end_marker)
    if start < 0 or end < 0:
        missing = start_marker if start < 0 else end_marker
        raise DatasheetError(f"README has no marker {missing}")
    if end < start:
        raise DatasheetError(f"README's {end_marker} comes before {start_marker}")
    head = text[:start + len(start_marker)]
    return f"{head}\n\n{block.strip()}\n\n{text[end:]}"


def render(template, fields):
    def fill(match):
        name = match.group(1)
        if name not in fields:
            raise DatasheetError(f"the template's placeholder {name} has no value")
        return str(fields[name])
    return re.sub(r"\{\{(\w+)\}\}", fill, template)


def calibration_sentence(rows):
    row = next((row for row in rows if row.name == "calibration_time"), None)
    if row is None or not row.measured:
        return "The calibration time is not measured in this run."
    every = sorted({value for values in row.values.values() for value in values})
    if len(every) == 1:
        return (f"A search took {number(every[0])} {row.unit} from CAL_EN in "
                "every calibration run of the sign-off run.")
    return (f"A search took from {number(every[0])} to {number(every[-1])} "
            f"{row.unit} from CAL_EN in the calibration runs of the sign-off run.")


def results_notes(rows, corners):
    notes = ["Where a corner holds several runs (both imbalance signs or the "
             "mismatch samples), its cell shows the worst of them, or the "
             "largest for a row without a limit. For such a row the worst "
             "column, too, holds the largest value and its corner."]
    if any(set(row.corners) != set(corners) for row in rows):
        notes.append("A blank cell is a corner at which the specification "
                     "does not set the row.")
    if any(not row.measured for row in rows):
        notes.append("A row with no value in this run is marked not measured.")
    return " ".join(notes)


def model_section(rows, corners, record_caption):
    chosen = [row for row in rows if row.bench in MODEL_BENCHES]
    text = ["The rows of the Verilog-A model and of the logic are listed below "
            "with the figure that each bench prints and its value at each "
            "corner."]
    body = [[row.about, row.figure,
             *[corner_cell(row, corner) if row.measured else
               ("not measured" if corner in row.corners else "")
               for corner in corners]]
            for row in chosen]
    lines = [" ".join(text), "", *table_lines(["Row", "Figure", *corners], body), ""]
    notes = []
    if any(row.name == "sensitivity" for row in chosen):
        notes.append("The sensitivity is an estimate from the model's noise "
                     "and has no limit.")
    single = [row.about for row in chosen if row.bench != "model"
              and len(row.corners) == 1]
    if single:
        notes.append("The rows of the logic are set at tt alone, since no "
                     "transistor corner applies to them.")
    missing = [row for row in chosen if not row.measured]
    if len(missing) == len(chosen):
        notes.append("No row of the model or the logic holds a value in this run.")
    notes.append(f"The residual offset over the imbalance sweep in section 8 "
                 f"comes from {record_caption}.")
    lines.append(" ".join(notes))
    return "\n".join(lines)


def plot_caption(index, text, png):
    return f"![Figure {index}]({png})\n\n*Figure {index}. {text}*"


def wrap_paragraphs(text, width=LINE_WIDTH):
    """Text with its plain paragraphs filled, tables, code and images kept."""
    blocks, fenced = [], False
    for block in text.split("\n\n"):
        fences = block.count("```")
        plain = (not fenced and fences == 0
                 and not block.lstrip().startswith(("|", "#", "!", "<!--")))
        if fences % 2:
            fenced = not fenced
        blocks.append(textwrap.fill(" ".join(block.split()), width,
                                    break_on_hyphens=False)
                      if plain and block.strip() else block)
    return "\n\n".join(blocks)


# ----------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------

def readme_results(source, config, args, sentence, rows, eye_figure):
    corner_words = listing(
        f"{corner['name']} ({corner['vdd']:g} V, {corner['temp']:g} C"
        + (f", {corner['res']} R and {corner['cap']} C" if "res" in corner else "")
        + ")" for corner in config["corner"])
    runs = listing([f"`signoff run {args.config}`"]
                   + [f"`signoff run {block_config(args, name)}`" for name in args.blocks]
                   + [f"`signoff run signoff/{name}.toml`" for name in MACROS])
    return wrap_paragraphs("\n".join([
        f"The table below is written by `make datasheet` from the {source}, "
        f"which ran {runs}. " + sentence
        + f" Each row is the worst case over the corners {corner_words}, and "
        "the datasheet gives every corner's value.",
        "",
        *readme_table(rows),
        "",
        eye_figure,
    ]))


def sleep_plot(raw, png, title):
    record = transient(raw)
    try:
        time = record.scale.real * 1e9
        traces = [("PD", record["pd"].real), ("RELEASE", record["xdut.release"].real),
                  ("INP", record["inp"].real), ("TIAP", record["xdut.tiap"].real),
                  ("IBTIA", record["xdut.ibtia"].real)]
    except RawFileError as error:
        raise DatasheetError(f"{raw}: {error}") from None
    plt = figure()
    fig, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=FIGURE_DPI)
    for name, wave in traces:
        axes.plot(time, wave, linewidth=0.8, label=name)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("level (V)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="center right")
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def layout_plots(names, gds_folder, folder, commit, titles=None):
    """A plot of each cell's GDS, and its caption line for the README."""
    from layout import plot as layout_plot
    titles = titles or {name: BLOCKS[name][0] for name in names}
    lines = []
    for name in names:
        gds = need(Path(gds_folder) / f"{name}.gds", "layout")
        png = Path(folder) / f"{name}_layout.png"
        width, height = layout_plot.plot(gds, name, png,
                                         f"{name}, drawn layout, {commit}")
        lines.append(f"![{name} layout](doc/{png.name})\n\n*{titles[name]}, "
                     f"{width:.1f} um by {height:.1f} um, drawn "
                     f"layout, from the GDS of the sign-off run of commit "
                     f"{commit}.*")
    return lines


def make_plots(run, folder, rows, corners, labels, record, commit):
    """Plots of the run and the record, their captions, and the README's
    eye plot."""
    spec = run / "spec"
    source = f"sign-off run of commit {commit}"

    # TIA response
    tia_label = labels("tia_ac")
    raws = {corner: need(spec / "tia_ac" / corner / "tia_ac.raw", "raw file")
            for corner in corners}
    tia_ac_plot(raws, folder / PLOT_NAMES["tia_ac"],
                f"TIA at four corners, {tia_label}, {commit}")

    # Eye at the worst corner
    eye_row = next((row for row in rows if row.name == "eye_height"), None)
    if eye_row is None or not eye_row.measured:
        raise DatasheetError("the run has no eye_height value for the eye plot")
    eye_corner = eye_row.where.split()[0]
    eye_label = labels("prbs")
    eye_run_plot(need(spec / "prbs" / eye_corner / "prbs.raw", "raw file"),
                 folder / PLOT_NAMES["eye"],
                 f"Eye at {eye_corner}, {eye_label}, {commit}")

    # Calibration transient
    cal_folder, imbalance = nearest_cal_run(run)
    cal_label = labels("cal")
    cal_plot(need(cal_folder / "cal.raw", "raw file"), folder / PLOT_NAMES["cal"],
             f"Calibration at tt, {imbalance:g} uA imbalance, {cal_label}, {commit}")

    # Power-down and wake-up
    sleep_label = labels("sleep")
    sleep_plot(need(spec / "sleep" / "tt" / "sleep.raw", "raw file"),
               folder / PLOT_NAMES["sleep"],
               f"Power-down and wake-up at tt, {sleep_label}, {commit}")

    # Imbalance sweep of the model
    residual_plot(record, folder / PLOT_NAMES["residual"],
                  f"{record.description}, model with the logic, "
                  f"make imbalance {record.commit}")

    eye_text = (f"Eye at the limiter output at {eye_corner}, the corner of the "
                f"smallest eye, {eye_label}, from the {source}.")
    figures = [
        plot_caption(1, f"Differential transimpedance at the TIA drains at "
                     f"the four corners, {tia_label}, from the {source}.",
                     PLOT_NAMES["tia_ac"]),
        plot_caption(2, eye_text, PLOT_NAMES["eye"]),
        plot_caption(3, f"Search at tt with {imbalance:g} uA of imbalance, "
                     f"then the added-current ramp, up and back down, that "
                     f"reads the residual offset, {cal_label}, from the "
                     f"{source}.", PLOT_NAMES["cal"]),
        plot_caption(4, f"Power-down from 100 ns to 500 ns at tt with both "
                     f"photodiodes lit: the clamps hold INP at VDD, and "
                     f"RELEASE rises once the TIA's bias is back, "
                     f"{sleep_label}, from the {source}.", PLOT_NAMES["sleep"]),
        plot_caption(5, f"Residual offset over the imbalance sweep at tt, "
                     f"with crosses where CAL_RANGE is high"
                     + (" and squares where CAL_DONE stayed low"
                        if (record.cal_done == 0).any() else "")
                     + ", from "
                     f"{record_source(record)}.", PLOT_NAMES["residual"]),
    ]
    readme_eye = f"![Eye]({Path(folder).name}/{PLOT_NAMES['eye']})\n\n*{eye_text}*"
    return figures, readme_eye


def record_source(record):
    return (f"make imbalance of commit {record.commit}, Verilog-A model with "
            f"the logic")


def block_run(args, name):
    return Path(args.block_runs) / name


def block_config(args, name):
    return f"signoff/{name}.toml"


def blocks_section(args, receiver_report, corners, commit, folder,
                   conditions=None):
    """A subsection of each drawn block, with its layout plot."""
    parts, rows = [], []
    layouts = layout_plots(args.blocks, args.gds, folder, commit)
    for index, name in enumerate(args.blocks, start=1):
        intro, table, block_rows = block_section(
            name, block_run(args, name), load_config(block_config(args, name)),
            receiver_report, corners, conditions)
        rows += block_rows
        figure_line = layouts[index - 1].replace("](doc/", "](")
        parts.append(f"#### 8.2.{index} {BLOCKS[name][0]}"
                     f"\n\n{intro}\n\n" + "\n".join(table) + f"\n\n{figure_line}")
    return "\n\n".join(parts), rows, layouts


def macro_section(config_name, run, lef, corners):
    """Checks, rows and pin table of a drawn macro's own sign-off run."""
    from layout import pins as lef_pins
    cell, _, words = MACROS[config_name]
    report = read_report(run)
    area = report.get("figures", {}).get(f"{cell}.area_um2")
    if area is None:
        raise DatasheetError(f"{run}/report.json has no {cell}.area_um2")
    try:
        width, height, pins = lef_pins.read_lef(read_text(lef, "LEF"))
    except lef_pins.PinError as error:
        raise DatasheetError(f"{lef}: {error}") from None
    intro = (f"The {words}'s own sign-off run ended {report['verdict']}. Its "
             f"checks and its row, on the whole {words} extracted flat from its "
             f"top cell, are listed below.")
    body = [[f"Size and area ({cell}.area_um2)",
             f"{width:.1f} um by {height:.1f} um, {area:.0f} um2"],
            ["Magic DRC and the kit's KLayout deck", check_text(report, "drc")],
            ["LVS in netgen", check_text(report, "lvs")],
            ["LEF abstract", check_text(report, "lef")]]
    spec = Path(run) / "spec"
    rows = spec_rows(load_config(f"signoff/{config_name}.toml"),
                     read_table(spec / "table.md"), read_values(spec / "values.csv"))
    body += row_results(rows, corners)
    pin_intro = (f"The pins of {cell} are listed below as its LEF abstract "
                 "places them, each on the boundary, with its position along "
                 "its edge from the west or south corner.")
    return (intro + "\n\n" + "\n".join(table_lines(["Check", "Result"], body))
            + "\n\n" + pin_intro + "\n\n" + "\n".join(lef_pins.table(pins))), rows


def macros_section(args, commit, folder, corners):
    """A subsection of each drawn macro, with its layout plot."""
    parts, rows = [], []
    cells = [cell for cell, _, _ in MACROS.values()]
    titles = {cell: title for cell, title, _ in MACROS.values()}
    layouts = layout_plots(cells, args.gds, folder, commit, titles)
    for index, (config_name, (cell, title, _)) in enumerate(MACROS.items(), start=1):
        text, macro_rows = macro_section(config_name, Path(args.block_runs) / config_name,
                                         Path(args.lef) / f"{cell}.lef", corners)
        rows += macro_rows
        figure_line = layouts[index - 1].replace("](doc/", "](")
        parts.append(f"#### 8.3.{index} {title}\n\n{text}\n\n{figure_line}")
    return "\n\n".join(parts), rows, layouts


def power_down_section(rows, corners):
    chosen = [row for row in rows if row.name in POWER_DOWN_ROWS]
    if not chosen:
        raise DatasheetError("the configuration has no power-down rows")
    text = ("The power-down rows of the receiver's own configuration are "
            "listed below with their value at each corner. They are the "
            "project's rows, beyond the specification.")
    current = [value for row in chosen if row.figure == "sleep_current.idd_ua"
               for values in row.values.values() for value in values]
    if any(value < 0 for value in current):
        text += (" The power-down current is the mean current into the VDD "
                 "pin over four clock periods. Where it is negative, the "
                 "leakage is smaller than what the clock's charge through the "
                 "pin leaves in that mean, a few nanoamperes at most.")
    return text + "\n\n" + "\n".join(results_table(chosen, corners))


def dual_section(rows, corners):
    chosen = [row for row in rows if row.bench in DUAL_BENCHES]
    if not chosen:
        raise DatasheetError("the configuration has no rows of the two-channel benches")
    return "\n".join(results_table(chosen, corners))


CROSSTALK_COLUMNS = ["corner", "record", "channel", "scope", "bits", "errors",
                     "eye_mv", "phase_ns", "run", "simulation_s"]
CROSSTALK_RECORDS = {
    "data":  "two data streams",
    "sleep": "B's power-down",
}
CROSSTALK_SCOPES = {
    "all":           "every bit",
    "near_pd_edges": "bits near B's PD edges",
}


def crosstalk_section(path):
    """Table of the long two-channel records that make crosstalk writes."""
    lines = read_text(path, "crosstalk record").splitlines()
    found = re.fullmatch(r"# .*\(make crosstalk\) from commit (\S+)",
                         lines[0] if lines else "")
    if not found:
        raise DatasheetError(f"{path} does not begin with its generator and commit")
    reader = csv.DictReader(lines[1:])
    if reader.fieldnames != CROSSTALK_COLUMNS:
        raise DatasheetError(f"{path} has columns {reader.fieldnames}, "
                             f"not {CROSSTALK_COLUMNS}")
    body = []
    for line in reader:
        if line["record"] not in CROSSTALK_RECORDS or line["scope"] not in CROSSTALK_SCOPES:
            raise DatasheetError(f"{path}: unknown record or scope in {line}")
        try:
            bits, errors = int(line["bits"]), int(line["errors"])
            eye_mv = float(line["eye_mv"])
        except ValueError as error:
            raise DatasheetError(f"{path}: {error}") from None
        body.append([line["corner"], CROSSTALK_RECORDS[line["record"]],
                     line["channel"], CROSSTALK_SCOPES[line["scope"]],
                     str(bits), str(errors), f"{eye_mv:.1f}"])
    if not body:
        raise DatasheetError(f"{path} holds no record")
    text = ("Two longer records run outside sign-off under make crosstalk, "
            "every block extracted and the supply behind the same package. "
            "In the record of two data streams, channel A carries 20 uA peak "
            "to peak of PRBS7 and channel B 80 uA peak to peak of PRBS9, so "
            "that each of B's photodiodes swings from 0 to 40 uA. In the "
            "record of B's power-down, A carries the same PRBS7 while B, lit "
            "at its mean, enters and leaves power-down twice. Both channels "
            "hold code 64 from reset. The errors and inner eye heights are "
            f"listed below, from the run of commit {found.group(1)}.")
    header = ["Corner", "Record", "Channel", "Scored", "Bits", "Errors",
              "Eye (mV)"]
    return text + "\n\n" + "\n".join(table_lines(header, body))


def generate(args):
    root = Path(".")
    run = Path(args.run)
    if not run.is_dir():
        raise DatasheetError(f"run folder {run} does not exist")

    # Inputs
    commit = read_commit(args.commit_file)
    config = load_config(args.config)
    corners = [corner["name"] for corner in config["corner"]]
    spec = run / "spec"
    conditions = powerup_conditions(root)
    rows = spec_rows(config, read_table(spec / "table.md"),
                     read_values(spec / "values.csv"), conditions)
    labels = signoff_labels(spec / "values.csv")
    receiver_report = read_report(run)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    blocks_text, block_rows, layouts = blocks_section(
        args, receiver_report, corners, commit, out.parent, conditions)
    macros_text, macro_rows, macro_layouts = macros_section(
        args, commit, out.parent, corners)
    record = read_record(args.imbalance)
    totals, extracted = run_netlists(run)
    cells = config.get("library", {}).get("cells", [])
    sentence = netlist_sentence(totals, extracted, labels, cells)
    bench = bench_conditions(root)
    codes = logic_codes(root)
    readme_text = read_text(args.readme, "README")
    diagram, pins, dual_diagram, dual_pins = readme_parts(readme_text)
    source = f"sign-off run of commit {commit}"

    def label(name):
        return netlist_label(name, totals, extracted)

    figures, readme_eye = make_plots(run, out.parent, rows, corners, label,
                                     record, commit)
    readme = rewrite_readme(readme_text, readme_results(
        source, config, args, sentence, rows + block_rows + macro_rows, readme_eye))
    readme = rewrite_readme(readme, wrap_paragraphs("\n\n".join(macro_layouts + layouts)),
                            LAYOUT_START, LAYOUT_END)

    # Document
    vdd = [corner["vdd"] for corner in config["corner"]]
    temp = [corner["temp"] for corner in config["corner"]]
    fields = {
        "note":             f"Generated by `make datasheet` from the {source}. "
                            "Do not edit this file by hand.",
        "bit_rate_mbps":    f"{1 / prbs.PERIOD / 1e6:g}",
        "vdd_low":          f"{min(vdd):g}",
        "vdd_high":         f"{max(vdd):g}",
        "temp_low":         f"{min(temp):g}",
        "temp_high":        f"{max(temp):g}",
        "code_bits":        codes["CODE_MIDDLE"][0],
        "code_middle":      codes["CODE_MIDDLE"][1],
        "code_high":        codes["CODE_HIGH"][1],
        "enable_delay_us":  f"{bench.enable_delay * 1e6:.3g}",
        "calibration_time": calibration_sentence(rows),
        "diagram":          diagram,
        "pins":             pins,
        "corners":          "\n".join(corners_table(config)),
        "conditions":       "\n".join(conditions_table(bench)),
        "power_down":       power_down_section(rows, corners),
        "dual_diagram":     dual_diagram,
        "dual_pins":        dual_pins,
        "dual":             dual_section(rows, corners),
        "crosstalk":        crosstalk_section(args.crosstalk),
        "netlists":         f"The receiver's sign-off run ended "
                            f"{receiver_report['verdict']}. " + sentence,
        "results_notes":    results_notes(rows, corners),
        "results":          "\n".join(results_table(rows, corners)),
        "blocks":           blocks_text,
        "macros":           macros_text,
        "plots":            "\n\n".join(figures),
        "supply":           supply_section(run, rows, bench),
        "model":            model_section(rows, corners, record_source(record)),
    }
    document = wrap_paragraphs(render(read_text(args.template, "template"),
                                      fields))
    out.write_text(document)
    Path(args.readme).write_text(readme)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet from a sign-off run")
    parser.add_argument("--run",          default=RUN)
    parser.add_argument("--block-runs",   default=BLOCK_RUNS)
    parser.add_argument("--blocks",       nargs="+", default=list(BLOCKS),
                        choices=list(BLOCKS))
    parser.add_argument("--gds",          default=GDS_FOLDER)
    parser.add_argument("--lef",          default=LEF_FOLDER)
    parser.add_argument("--commit-file",  default=COMMIT_FILE)
    parser.add_argument("--imbalance",    default=RECORD)
    parser.add_argument("--crosstalk",    default=CROSSTALK)
    parser.add_argument("--config",       default=CONFIG)
    parser.add_argument("--template",     default=TEMPLATE)
    parser.add_argument("--out",          default=OUTPUT)
    parser.add_argument("--readme",       default=README)
    args = parser.parse_args(argv)
    try:
        out = generate(args)
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
