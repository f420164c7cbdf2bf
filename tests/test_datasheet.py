# ----------------------------------------------------------------------
# tests/test_datasheet.py
# Datasheet tables, README rewrite and failing inputs
# ----------------------------------------------------------------------

import shutil
from argparse import Namespace
from pathlib import Path

import pytest

from measure import datasheet
from measure.datasheet import DatasheetError

ROOT    = Path(__file__).parents[1]
CASES   = Path(__file__).parent / "cases"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def case_rows():
    config = datasheet.load_config("tests/cases/datasheet_config.toml", ROOT)
    table = datasheet.read_table(CASES / "datasheet_table.md")
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    return datasheet.spec_rows(config, table, values)


def cells(lines, about):
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    for line in lines[2:]:
        row = [cell.strip() for cell in line.strip("|").split("|")]
        if row[0] == about:
            return dict(zip(header, row))
    raise AssertionError(f"no row {about!r}")


# ----------------------------------------------------------------------
# Values table
# ----------------------------------------------------------------------

def test_config_reads_its_include():
    config = datasheet.load_config("tests/cases/datasheet_config.toml", ROOT)
    assert [corner["name"] for corner in config["corner"]] == CORNERS
    assert config["spec"][-1]["name"] == "startup_residual_offset"


def test_every_corner_is_a_column():
    lines = datasheet.results_table(case_rows(), CORNERS)
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    assert header[3:7] == CORNERS
    bandwidth = cells(lines, "TIA -3 dB bandwidth")
    assert [bandwidth[corner] for corner in CORNERS] == ["266.4", "235.9",
                                                         "298.7", "291.4"]
    assert bandwidth["Worst"] == "235.9"
    assert bandwidth["Status"] == "met"


def test_corner_shows_worst_of_its_runs():
    lines = datasheet.results_table(case_rows(), CORNERS)
    residual = cells(lines, "Input-referred offset after calibration")
    assert residual["tt"] == "0.5669"
    assert residual["ss_cold"] == "0.4104"


def test_row_without_value_is_not_measured():
    lines = datasheet.results_table(case_rows(), CORNERS)
    model = cells(lines, "Model bandwidth against the transistors")
    assert model["Worst"] == "not measured"
    assert model["Status"] == "not measured"


def test_typical_rows_leave_other_corners_blank():
    lines = datasheet.results_table(case_rows(), CORNERS)
    for about in ("Supply current",
                  "Input-referred offset after calibration, mismatch run"):
        row = cells(lines, about)
        assert row["tt"] != ""
        assert [row[corner] for corner in CORNERS[1:]] == ["", "", ""]


def test_table_must_match_configuration():
    config = datasheet.load_config("tests/cases/datasheet_config.toml", ROOT)
    table = datasheet.read_table(CASES / "datasheet_table.md")
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    with pytest.raises(DatasheetError, match="rows"):
        datasheet.spec_rows(config, table[:-1], values)


def test_bench_conditions_follow_the_row_text():
    config = datasheet.load_config("tests/cases/datasheet_config.toml", ROOT)
    table = datasheet.read_table(CASES / "datasheet_table.md")
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    rows = datasheet.spec_rows(config, table, values, {"tia_ac": "CLK held high"})
    abouts = [row.about for row in rows if row.bench == "tia_ac"]
    assert abouts and all(about.endswith(" (CLK held high)") for about in abouts)
    assert all(row.about == line["Row"] for row, line in zip(rows, table)
               if row.bench != "tia_ac")


def test_powerup_conditions_come_from_its_deck():
    assert datasheet.powerup_conditions(ROOT) == {"powerup": "1 us ramp, CLK held high"}


@pytest.mark.parametrize("old, new, message", [
    ("rclock   VDD CLK 50", "rclock   CLKSOURCE CLK 50", "CLK"),
    ("pwl(0 0 1u {vdd})", "", "ramp"),
])
def test_powerup_deck_without_its_conditions_fails(tmp_path, old, new, message):
    deck = (ROOT / datasheet.POWERUP).read_text()
    assert old in deck
    (tmp_path / "bench").mkdir()
    (tmp_path / datasheet.POWERUP).write_text(deck.replace(old, new))
    with pytest.raises(DatasheetError, match=message):
        datasheet.powerup_conditions(tmp_path)


def test_status_loses_netlist_label():
    assert datasheet.clean_status("met on the schematic") == "met"
    assert (datasheet.clean_status("measured on the schematic (stretch)")
            == "measured, stretch")
    assert datasheet.clean_status("not measured") == "not measured"


def test_readme_table_names_bench_and_every_corner():
    lines = datasheet.readme_table(case_rows())
    row = cells(lines, "TIA -3 dB bandwidth")
    assert row == {"Row": "TIA -3 dB bandwidth", "Limit": "at least 175 MHz",
                   "Worst": "235.9 MHz", "Where": "ss_hot", "Bench": "tia_ac"}
    model = cells(lines, "Model bandwidth against the transistors")
    assert model["Worst"] == "not measured"


# ----------------------------------------------------------------------
# README rewrite
# ----------------------------------------------------------------------

def test_readme_rewrite_keeps_outside_text():
    text = (CASES / "datasheet_readme.md").read_text()
    block = "New sentence.\n\n| Row | Worst |\n|---|---|\n| Gain | 3 |"
    result = datasheet.rewrite_readme(text, block)
    assert "typed by hand" not in result
    assert "| Gain | 3 |" in result
    head, tail = text.split(datasheet.README_START)
    assert result.startswith(head + datasheet.README_START)
    assert result.endswith(datasheet.README_END + tail.split(datasheet.README_END)[1])
    assert datasheet.rewrite_readme(result, block) == result


@pytest.mark.parametrize("marker", [datasheet.README_START, datasheet.README_END])
def test_readme_without_marker_fails(marker):
    text = (CASES / "datasheet_readme.md").read_text().replace(marker, "")
    with pytest.raises(DatasheetError, match="no marker"):
        datasheet.rewrite_readme(text, "block")


# ----------------------------------------------------------------------
# Missing inputs
# ----------------------------------------------------------------------

def arguments(tmp_path, run):
    commit = tmp_path / "signoff_commit.txt"
    commit.write_text("76846dc\n")
    return Namespace(run=str(run), block_runs=str(tmp_path / "blocks"),
                     blocks=["core"], gds=str(tmp_path / "gds"),
                     commit_file=str(commit),
                     imbalance=str(tmp_path / "imbalance_tt.csv"),
                     config="tests/cases/datasheet_config.toml",
                     template="doc/datasheet.template.md",
                     out=str(tmp_path / "doc" / "datasheet.md"),
                     readme=str(tmp_path / "README.md"))


def test_missing_run_folder_fails(tmp_path, capsys):
    args = arguments(tmp_path, tmp_path / "absent")
    with pytest.raises(DatasheetError, match="run folder"):
        datasheet.generate(args)
    status = datasheet.main(["--run", args.run, "--commit-file", args.commit_file])
    assert status == 1
    assert capsys.readouterr().err.startswith("error: run folder")


def test_missing_values_fails(tmp_path):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    shutil.copy(CASES / "datasheet_table.md", run / "spec" / "table.md")
    with pytest.raises(DatasheetError, match="values file"):
        datasheet.generate(arguments(tmp_path, run))


def test_missing_commit_file_fails(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    args = arguments(tmp_path, run)
    Path(args.commit_file).unlink()
    with pytest.raises(DatasheetError, match="commit file"):
        datasheet.generate(args)


def test_record_needs_its_header(tmp_path):
    record = tmp_path / "imbalance_tt.csv"
    record.write_text("imbalance_ua,code,cal_done,cal_range,residual_ua\n"
                      "0.0,64,1,0,0.1\n")
    with pytest.raises(DatasheetError, match="does not begin"):
        datasheet.read_record(record)


# ----------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------

def test_tia_ac_plot_is_written(drains_raw, tmp_path):
    png = tmp_path / "tia_ac.png"
    datasheet.tia_ac_plot({"tt": drains_raw / "tia_drains_ascii.raw"}, png, "test")
    assert png.read_bytes().startswith(b"\x89PNG")


def test_truncated_raw_fails(drains_raw, tmp_path):
    text = (drains_raw / "tia_drains_ascii.raw").read_text().splitlines()
    cut = tmp_path / "tia_ac.raw"
    cut.write_text("\n".join(text[:len(text) - 5]) + "\n")
    png = tmp_path / "tia_ac.png"
    with pytest.raises(DatasheetError, match="cut off"):
        datasheet.tia_ac_plot({"tt": cut}, png, "test")
    assert not png.exists()


# ----------------------------------------------------------------------
# Netlists and layout plots
# ----------------------------------------------------------------------

def test_netlist_label_counts_runs_with_the_top_extracted():
    totals = {"cal": 4, "prbs": 2, "tia_loop": 2}
    extracted = {"cal": 4, "prbs": 1}
    assert datasheet.netlist_label("cal", totals, extracted) == "whole macro extracted"
    assert datasheet.netlist_label("prbs", totals, extracted) == \
        "whole macro extracted in 1 of 2 runs"
    assert datasheet.netlist_label("tia_loop", totals, extracted) == \
        "each block extracted on its own"
    with pytest.raises(DatasheetError, match="no runs of bench tia_ac"):
        datasheet.netlist_label("tia_ac", totals, extracted)


def test_netlist_sentence_names_the_runs_without_the_top():
    sentence = datasheet.netlist_sentence({"cal": 4, "tia_loop": 2}, {"cal": 4},
                                          ["configured"], ["core", "cielinkrx"])
    assert "In 4 of the 6 deck runs" in sentence
    assert "(tia_loop 2 of 2)" in sentence
    assert "'configured'" in sentence
    every = datasheet.netlist_sentence({"cal": 4}, {"cal": 4}, [], ["cielinkrx"])
    assert every.startswith("In all 4 deck runs")


def test_layout_block_has_its_own_markers():
    text = ("intro\n\n" + datasheet.LAYOUT_START + "\n\nold plot\n\n"
            + datasheet.LAYOUT_END + "\n\nafter\n")
    result = datasheet.rewrite_readme(text, "new plot", datasheet.LAYOUT_START,
                                      datasheet.LAYOUT_END)
    assert "old plot" not in result and "new plot" in result
    assert result.endswith(datasheet.LAYOUT_END + "\n\nafter\n")
    with pytest.raises(DatasheetError, match="no marker"):
        datasheet.rewrite_readme("intro\n", "new plot", datasheet.LAYOUT_START,
                                 datasheet.LAYOUT_END)


# ----------------------------------------------------------------------
# Second channel
# ----------------------------------------------------------------------

def test_crosstalk_table_keeps_failures_and_names_the_run():
    text = datasheet.crosstalk_section(CASES / "datasheet_crosstalk.csv")
    assert "run of commit 1234567" in text
    lines = text.split("\n\n")[-1].splitlines()
    assert len(lines) == 2 + 3
    assert "| ss_cold | two data streams | B | every bit | 254 | 3 | -12.5 |" in lines
    assert "| ss_cold | B's power-down | A | bits near B's PD edges | 32 | 0 | 919.4 |" in lines


@pytest.mark.parametrize("damage", ["header", "column", "number", "record"])
def test_crosstalk_record_that_is_damaged_fails(tmp_path, damage):
    lines = (CASES / "datasheet_crosstalk.csv").read_text().splitlines()
    if damage == "header":
        lines = lines[1:]
    elif damage == "column":
        lines[1] = lines[1].replace("errors", "fails")
    elif damage == "number":
        lines[2] = lines[2].replace(",0,831.8,", ",0,high,")
    else:
        lines[2] = lines[2].replace(",data,", ",storm,")
    path = tmp_path / "crosstalk.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DatasheetError):
        datasheet.crosstalk_section(path)


def test_dual_rows_are_taken_by_bench():
    rows = case_rows()
    assert not any(row.bench in datasheet.DUAL_BENCHES for row in rows)
    with pytest.raises(DatasheetError, match="two-channel"):
        datasheet.dual_section(rows, CORNERS)
    rows[0].bench = "dual"
    lines = datasheet.dual_section(rows, CORNERS).splitlines()
    assert len(lines) == 3 and rows[0].about in lines[2]


README_PARTS = """## 1 Design

```
single
```

```
dual
```

## 4 Operation

| Port | Direction |
|---|---|
| INP | input |

| Port | Direction |
|---|---|
| INP_A | input |
"""


def test_readme_gives_both_macros():
    diagram, pins, dual_diagram, dual_pins = datasheet.readme_parts(README_PARTS)
    assert "single" in diagram and "dual" in dual_diagram
    assert "| INP |" in pins and "INP_A" in dual_pins


def test_readme_with_one_diagram_fails():
    text = README_PARTS.replace("```\ndual\n```\n", "")
    with pytest.raises(DatasheetError, match="1 diagrams"):
        datasheet.readme_parts(text)
