# ----------------------------------------------------------------------
# sizing/tables.py
# gm/ID and speed tables from ngspice sweeps
# ----------------------------------------------------------------------

import argparse
import csv
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure.raw import RawFileError, read_raw

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

# ----------------------------------------------------------------------
# Devices and lengths
# ----------------------------------------------------------------------

DEVICES = {
    "nfet_01v8":     {"polarity": 1,  "lengths": [0.15, 0.3, 0.5, 1, 2, 4, 8, 16]},
    "nfet_01v8_lvt": {"polarity": 1,  "lengths": [0.15, 0.3, 0.5, 1, 2]},
    "pfet_01v8":     {"polarity": -1, "lengths": [0.15, 0.3, 0.5, 1, 2, 4]},
}
WIDTH   = 5.0
VDD     = 1.8
VDS     = 0.9
STEP    = 0.01
COLUMNS = ["l", "vgs", "id", "gm", "gds", "cgg", "vdsat"]
DERIVED = ["gm_id", "density", "gain", "ft", "delay_ps"]


def header(corner):
    files = [f"continuous/parameters_fet_{corner}.spice",
             "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice",
             "continuous/models_global.spice",
             "continuous/models_fet.spice"]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1",
             ".param process_mc_factor=1 mismatch_factor=1"]
    return lines + [f".include {KIT / name}" for name in files]


def deck(device, length, corner, temp):
    model = f"sky130_fd_pr__{device}"
    probe = f"@m.xm1.m{model}"
    pfet = DEVICES[device]["polarity"] < 0
    bulk = "vdd" if pfet else "0"
    source = "vdd" if pfet else "0"
    lines = [f"* {device} at l = {length}"] + header(corner) + [
        f".temp {temp}",
        f"vdd vdd 0 {VDD}",
        f"vd d 0 {VDD - VDS if pfet else VDS}",
        "vg g 0 0",
        f"xm1 d g {source} {bulk} {model} w={WIDTH} l={length}",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "save " + " ".join(f"{probe}[{name}]"
                           for name in ("id", "gm", "gds", "cgg", "vdsat")),
        f"dc vg 0 {VDD} {STEP}",
        "write table.raw all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------

def sweep(device, length, corner, temp, folder):
    run = folder / f"{device}_{length}"
    run.mkdir(parents=True, exist_ok=True)
    (run / "sweep.spice").write_text(deck(device, length, corner, temp))
    (run / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n"
                                    "set ng_nomodcheck\n")
    result = subprocess.run(["ngspice", "-b", "sweep.spice"], cwd=run,
                            capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed for {device} l={length}:\n"
                           f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
    plot = read_raw(run / "table.raw")[0]
    probe = f"@m.xm1.msky130_fd_pr__{device}"
    vg = plot.scale.real
    polarity = DEVICES[device]["polarity"]
    vgs = vg if polarity > 0 else VDD - vg
    rows = []
    for k in range(vg.size):
        values = [plot[f"{probe}[{name}]"][k].real
                  for name in ("id", "gm", "gds", "cgg", "vdsat")]
        rows.append([length, vgs[k], abs(values[0])] + [abs(v) for v in values[1:]])
    rows.sort(key=lambda row: row[1])
    return rows


def derived(row):
    """gm/ID, current density, intrinsic gain, transit frequency and delay."""
    _, _, current, gm, gds, cgg, _ = row
    gm_id = gm / current if current > 0 else 0.0
    gain = gm / gds if gds > 0 else 0.0
    ft = gm / (2 * np.pi * cgg) if cgg > 0 else 0.0
    delay = cgg / gm if gm > 0 else float("inf")
    return [gm_id, current / WIDTH, gain, ft, delay * 1e12]


def write_table(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS + DERIVED + ["width"])
        for row in rows:
            values = row + derived(row)
            writer.writerow([f"{value:.6g}" for value in values] + [WIDTH])


def main():
    parser = argparse.ArgumentParser(description="gm/ID tables from ngspice")
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()

    out = Path(args.out)
    runs = out / "runs"
    jobs = [(device, length) for device, spec in DEVICES.items()
            for length in spec["lengths"]]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(
            lambda job: sweep(job[0], job[1], args.corner, args.temp, runs),
            jobs))
    for device in DEVICES:
        rows = [row for (name, _), part in zip(jobs, results) if name == device
                for row in part]
        write_table(out / f"{device}.csv", rows)
        print(f"{device}: {len(rows)} points -> {out / (device + '.csv')}")


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

class Table:
    def __init__(self, path):
        try:
            with open(path, newline="") as handle:
                rows = list(csv.DictReader(handle))
        except OSError as error:
            raise FileNotFoundError(f"{path}: {error}; run 'make tables' first")
        if not rows:
            raise ValueError(f"{path} is empty")
        self.width = float(rows[0]["width"])
        self.data = {name: np.array([float(row[name]) for row in rows])
                     for name in COLUMNS}

    def lengths(self):
        return sorted(set(self.data["l"]))

    def curve(self, length):
        pick = np.isclose(self.data["l"], length)
        if not pick.any():
            raise ValueError(f"no table at l = {length}")
        return {name: values[pick] for name, values in self.data.items()}

    def at_gm_id(self, length, gm_id):
        """Operating point in strong to weak inversion at a gm/ID target."""
        curve = self.curve(length)
        on = curve["id"] > 1e-9 * self.width
        ratio = curve["gm"][on] / curve["id"][on]
        if not ratio.min() <= gm_id <= ratio.max():
            raise ValueError(f"gm/ID {gm_id} is out of the table's range "
                             f"{ratio.min():.1f} to {ratio.max():.1f}")
        # Only the part of the curve above the gm/ID peak is monotonic.
        above = curve["vgs"][on] >= curve["vgs"][on][np.argmax(ratio)]
        point = {}
        for name in ("vgs", "id", "gm", "gds", "cgg", "vdsat"):
            point[name] = float(np.interp(gm_id, ratio[above][::-1],
                                          curve[name][on][above][::-1]))
        point["density"] = point["id"] / self.width
        point["ft"] = point["gm"] / (2 * np.pi * point["cgg"])
        point["gain"] = point["gm"] / point["gds"]
        return point


if __name__ == "__main__":
    sys.exit(main())
