# ----------------------------------------------------------------------
# sizing/size.py
# Device sizes of every block from the gm/ID tables
# ----------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from .tables import Table

# ----------------------------------------------------------------------
# Kit facts
# ----------------------------------------------------------------------

SHEET        = 325.0      # res_high_po body, ohm per square, nominal
HEAD         = 345.8312   # res_high_po head, ohm um
BODY_EXTRA   = 0.247      # res_high_po body length past the drawn length
WIDTH_TRIM   = -0.001     # res_high_po body width less the drawn width
HEAD_WIDTH   = 0.1558     # res_high_po head width past the body
MINIMUM_W    = 0.42


def resistor_length(ohms, width):
    """Drawn length of a res_high_po of this width for a nominal value."""
    body = width + WIDTH_TRIM
    head = HEAD / (body + HEAD_WIDTH)
    return round((ohms - head) * body / SHEET - BODY_EXTRA, 2)


def gm_id_width(table, length, gm_id, current, grid):
    """Width that puts a current at a gm/ID target, on a drawing grid."""
    point = table.at_gm_id(length, gm_id)
    width = current / point["density"]
    return max(MINIMUM_W, round(width / grid) * grid)


# ----------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------

def sizes(tables):
    lvt = tables["nfet_01v8_lvt"]
    nfet = tables["nfet_01v8"]
    pfet = tables["pfet_01v8"]
    w = gm_id_width

    core = [
        ("core_diffusion_length",   0.29,  "source and drain extension of the kit rules"),
        ("tia_pair_width",          w(lvt, 0.15, 18.3, 100e-6, 1.0),
                                           "gm/ID 18.3 at 100 uA"),
        ("tia_pair_length",         0.15,  "least gate capacitance"),
        ("tia_pair_fingers",        4,     "4.5 um fingers, drains shared"),
        ("tia_load_width",          1.41,  "70 uA per um at 100 uA"),
        ("tia_load_strip_length",   resistor_length(3.5e3, 1.41), "two in series for RD 7 kOhm"),
        ("tia_feedback_width",      0.69,  "least end capacitance"),
        ("tia_feedback_strip_length", resistor_length(7e3, 0.69), "two in series for RF 14 kOhm"),
        ("tia_tail_width",          w(nfet, 1, 14.6, 20e-6, 1.0),
                                           "gm/ID 14.6 at 20 uA a unit, VDS,sat 0.14 V at ss_hot"),
        ("tia_tail_length",         1,     "tail output resistance"),
        ("tia_tail_fingers",        2,     "6 um fingers"),
        ("tia_tail_ratio",          10,    "200 uA tail from 20 uA"),
        ("tia_clamp_width",         2,     "20 uA of photocurrent at under 30 mV, ss_hot"),
        ("tia_clamp_length",        0.15,  "least drain capacitance at the input"),
        ("dac_unit_width",          w(nfet, 16, 6.7, 0.3125e-6, 0.01),
                                           "gm/ID 6.7 at 0.3125 uA, 4.9 at ss_hot"),
        ("dac_unit_length",         16,    "unit sigma 1.1 %"),
        ("dac_reference_units",     64,    "20 uA over the unit current"),
        ("dac_switch_width",        0.42,  "least summing node capacitance"),
        ("dac_switch_length",       0.15,  "least drop"),
        ("dac_units_per_switch",    8,     "switch drop 9 mV at tt, 21 mV at ss_hot"),
        ("dac_cascode_width",       4,     "3.2 fF at each TIA input"),
        ("dac_cascode_length",      0.5,   "cascode output resistance"),
        ("dac_cascode_fingers",     2,     "one shared drain"),
        ("dac_cascode_bias_units",  5,     "even VDS margin of units and cascodes"),
        ("dac_pullup_width",        2,     "saturated with 0.31 V at ss_hot"),
        ("dac_pullup_length",       2,     "pfet mirror matching"),
        ("dac_pullup_sink_width",   1,     "W over L of five units, a sixth of their gate area"),
        ("dac_pullup_sink_length",  6.4,   "long-channel, mirror within 25 mV of cascode gate"),
        ("dac_inverter_nfet_width", 0.42,  "logic minimum"),
        ("dac_inverter_pfet_width", 0.84,  "twice the nfet for a centred threshold"),
        ("dac_inverter_length",     0.15,  "logic minimum"),
    ]

    bias = [
        ("bias_reference_width",    w(nfet, 4, 9.7, 20e-6, 2.0),
                                           "gm/ID 9.7 at 20 uA"),
        ("bias_reference_length",   4,     "output resistance, sink VDS differs by up to 0.4 V"),
        ("bias_reference_fingers",  2,     "8 um fingers"),
        ("bias_source_width",       w(pfet, 2, 9.6, 20e-6, 4.0),
                                           "gm/ID 9.6 at 20 uA, VSG under 1.35 V at ss_cold"),
        ("bias_source_length",      2,     "output error under 5 % for VSD 0.7 to 1.5 V"),
        ("bias_source_fingers",     4,     "8 um fingers"),
        ("bias_switch_width",       1,     "20 uA of IREF at under 20 mV"),
        ("bias_switch_length",      0.15,  "logic minimum"),
        ("bias_gateoff_length",     2,     "its gate holds PDB low as PD falls"),
        ("bias_ready_pfet_width",   4,     "one eighth of a mirror, 2.5 uA"),
        ("bias_ready_nfet_width",   3,     "one quarter of the TIA diode, 5 uA"),
        ("bias_logic_nmos_width",   0.42,  "logic minimum"),
        ("bias_logic_pmos_width",   0.84,  "twice the nfet"),
        ("bias_logic_length",       0.15,  "logic minimum"),
        ("bias_inverter_width",     0.42,  "PD inverter pfet, least charge into PDB as PD rises"),
        ("bias_inverter_length",    0.25,  "off in power-down: 0.13 nA at ff and 105 C, 64 nA at 0.84 by 0.15"),
        ("bias_keeper_width",       0.42,  "least width"),
        ("bias_keeper_length",      16,    "keeper 0.7 uA, under a third of the readiness pfet"),
        ("bias_load_width",         2,     "17 fF of gate on PDB"),
        ("bias_load_length",        1,     "holds PDB high as PD rises"),
    ]
    limiter = [
        ("limiter_unit_width",         w(nfet, 1, 19.3, 10e-6, 1.0),
                                              "gm/ID 19.3 at a 10 uA unit, VDS,sat 0.09 V at ss_hot"),
        ("limiter_unit_length",        1,     "mirror ratio over corners"),
        ("limiter_diode_units",        2,     "20 uA over the 10 uA unit"),
        ("limiter_first_tail_units",   20,    "200 uA first-stage tail"),
        ("limiter_second_tail_units",  33,    "330 uA second-stage tail"),
        ("limiter_first_pair_width",   w(lvt, 0.15, 16.8, 100e-6, 1.0),
                                              "gm/ID 16.8 at 100 uA, tail keeps 0.18 V at ss_hot"),
        ("limiter_first_pair_length",  0.15,  "input capacitance"),
        ("limiter_first_load_length",  resistor_length(2.5e3, 1.41), "2.5 kOhm"),
        ("limiter_second_pair_width",  w(lvt, 0.15, 8.7, 165e-6, 1.0),
                                              "gm/ID 8.7 at 165 uA, stage gain 1.6"),
        ("limiter_second_pair_length", 0.15,  "load on the first stage"),
        ("limiter_second_load_length", resistor_length(1.3e3, 1.41), "1.3 kOhm, swing I2 R2"),
        ("limiter_tail_cap_width",     4,     "about 70 fF on TAIL1"),
        ("limiter_tail_cap_length",    2,     "TAIL1 under 60 mV above VDD at wake-up"),
    ]

    comparator = [
        ("comparator_unit_width",        w(nfet, 1, 13.8, 10e-6, 1.0),
                                                "gm/ID 13.8 at a 10 uA unit"),
        ("comparator_unit_length",       1,     "mirror ratio over corners"),
        ("comparator_diode_units",       2,     "20 uA over the 10 uA unit"),
        ("comparator_tail_units",        5,     "50 uA preamp tail"),
        ("comparator_pair_width",        5,     "W L 3.5 um2, pair sigma 4.1 mV"),
        ("comparator_pair_length",       0.7,   "overlap Miller capacitance within 25 fF"),
        ("comparator_load_length",       resistor_length(12e3, 0.69), "12 kOhm, 0.3 V drop"),
        ("comparator_latch_input_width", 6,     "latch offset over preamp gain near 1 mV"),
        ("comparator_latch_tail_width",  6,     "as wide as one input device"),
        ("comparator_latch_nmos_width",  3,     "regeneration"),
        ("comparator_latch_pmos_width",  3,     "pull-up of the losing side"),
        ("comparator_reset_width",       1,     "reset within the high half of CLK"),
        ("comparator_latch_length",      0.3,   "offset, decision far inside 5 ns"),
        ("comparator_logic_nmos_width",  1,     "SR latch and buffers"),
        ("comparator_logic_pmos_width",  2,     "twice the nfet, equal edges"),
        ("comparator_clock_nmos_width",  2,     "clock inverter, about 8 um of gate load"),
        ("comparator_clock_pmos_width",  8,     "two in series, the drive of a 4 um inverter"),
        ("comparator_logic_length",      0.15,  "logic minimum"),
        ("comparator_clock_cap_width",   4,     "the height of the clock pfet row"),
        ("comparator_clock_cap_length",  4,     "CLKMID under 70 mV above VDD as PD rises"),
    ]
    return [("Core", core), ("Limiter", limiter), ("Comparator", comparator),
            ("Bias", bias)]


# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------

def format_value(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{float(value):.4g}"


def render(groups):
    rule = "* " + "-" * 70
    lines = [
        "* Generated by 'make size' (python3 -m sizing.size) from the gm/ID tables; do not edit.",
        rule,
        "* sizes.spice",
        "* Device sizes of every block",
        rule,
    ]
    width = max(len(name) for _, group in groups for name, _, _ in group)
    for title, group in groups:
        lines += ["", rule, f"* {title}", rule, ""]
        for name, value, reason in group:
            lines.append(f".param {name:<{width}} = {format_value(value):<7} $ {reason}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="sizes from gm/ID tables")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--out", default="spice/sizes.spice")
    args = parser.parse_args()
    folder = Path(args.tables)
    tables = {name: Table(folder / f"{name}.csv")
              for name in ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8")}
    text = render(sizes(tables))
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
