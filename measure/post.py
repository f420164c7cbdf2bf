# ----------------------------------------------------------------------
# measure/post.py
# Bench figures from the raw files of one run
# ----------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import ac, eye, noise, offset, prbs
from .ac import MeasureError
from .raw import RawFileError, find_plot, read_raw

MID_BAND     = 10e6
NOISE_LIMIT  = 300e6
SETTLE_BAND  = 5e-3
RAMP_END     = 1e-6
LATCH_RESET  = 5e-9


def show(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def plot_of(folder, name, kind):
    return find_plot(read_raw(folder / name), kind)


def transimpedance(plot, positive, negative):
    return plot.scale.real, plot[positive] - plot[negative]


# ----------------------------------------------------------------------
# Small signal
# ----------------------------------------------------------------------

def tia_ac(folder):
    plot = plot_of(folder, "tia_ac.raw", "AC")
    freq, zt = transimpedance(plot, "v(xdut.tiap)", "v(xdut.tian)")
    show("zt_dbohm", 20 * np.log10(ac.value_at(freq, zt, MID_BAND)))
    show("bw_mhz", ac.bandwidth(freq, zt, MID_BAND) / 1e6)
    show("peaking_db", ac.peaking(freq, zt, MID_BAND), 3)
    output = plot["v(outp)"] - plot["v(outn)"]
    show("limiter_gain", ac.value_at(freq, output, MID_BAND)
         / ac.value_at(freq, zt, MID_BAND))


def tia_noise(folder):
    plot = plot_of(folder, "tia_noise_ac.raw", "AC")
    freq, zt = transimpedance(plot, "v(xdut.tiap)", "v(xdut.tian)")
    mid = ac.value_at(freq, zt, MID_BAND)
    spectrum = plot_of(folder, "tia_noise.raw", "Noise Spectral")
    output = noise.integrated_rms(spectrum.scale.real,
                                  spectrum["onoise_spectrum"], NOISE_LIMIT)
    show("out_rms_uv", output * 1e6)
    show("in_rms_na", noise.input_referred(output, mid) * 1e9)


def tia_loop(folder):
    voltage = plot_of(folder, "tia_loop_voltage.raw", "AC")
    current = plot_of(folder, "tia_loop_current.raw", "AC")
    freq = voltage.scale.real
    if not np.allclose(freq, current.scale.real):
        raise MeasureError("the two probe runs have different sweeps")
    forward = voltage["v(inp)"] - voltage["v(inn)"]
    returned = voltage["v(fbp)"] - voltage["v(fbn)"]
    back = (current["i(vprobep)"] - current["i(vproben)"]) / 2
    loop = ac.tian_loop_gain(forward, returned, back)
    margin, unity = ac.phase_margin(freq, loop)
    show("phase_margin_deg", margin)
    show("unity_mhz", unity / 1e6)


# ----------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------

def powerup(folder):
    point = read_raw(folder / "powerup_op.raw")[0]
    record = plot_of(folder, "powerup.raw", "Transient")
    time = record.scale.real
    latest = RAMP_END
    for name in point.names:
        target = point[name][0].real
        wave = record[name].real
        outside = np.nonzero(np.abs(wave - target) > SETTLE_BAND)[0]
        if outside.size and outside[-1] == time.size - 1:
            raise MeasureError(f"{name} has not settled by the end of the run")
        if outside.size:
            latest = max(latest, time[outside[-1] + 1])
    show("settle_ns", (latest - RAMP_END) * 1e9)


# ----------------------------------------------------------------------
# Calibration and data
# ----------------------------------------------------------------------

def _half_supply(record, name):
    return record[name].real.max() / 2


def cal(folder):
    record = plot_of(folder, "cal.raw", "Transient")
    time = record.scale.real
    half = _half_supply(record, "cal_en")
    enable = offset.first_rise(time, record["cal_en"].real, half)
    done = offset.first_rise(time, record["cal_done"].real, half, enable)
    show("cal_time_ns", (done - enable) * 1e9)

    added, begin, end, code, residual, beyond = offset.ramp_reading(
        record, half, done, "search")
    show("code", code)
    show("residual_ua", abs(residual) * 1e6)
    show("residual_signed_ua", residual * 1e6)
    show("residual_beyond_ramp", int(beyond))

    # The preamp output is read only while the latch has been in reset for
    # 5 ns, because kickback moves it while the latch decides.
    if not beyond:
        quiet = offset.settled_high(time, record["clk"].real, half, LATCH_RESET)
        preamp = (record["xdut.xcomparator.prep"]
                  - record["xdut.xcomparator.pren"]).real
        trip = offset.crossing_current(time, preamp, added, begin, end, quiet)
        show("comparator_ua", (trip - residual) * 1e6)
    show("precal_ua", abs(offset.offset_before(code, residual)) * 1e6)
    show("cal_range", int(np.interp(begin, time, record["cal_range"].real) > half))


def prbs_bench(folder):
    record = plot_of(folder, "prbs.raw", "Transient")
    time = record.scale.real
    output = (record["outp"] - record["outn"]).real
    bits = prbs.prbs7(prbs.BITS)
    result = eye.eye(time, output, bits, prbs.START, prbs.PERIOD,
                     3 * prbs.PERIOD)
    show("eye_mv", result.height * 1e3)
    show("errors", result.errors)
    show("eye_phase_ns", result.phase * 1e9)
    window = (time >= prbs.START) & (time <= prbs.START + prbs.BITS * prbs.PERIOD)
    supply = -record["i(vdd)"].real
    mean = np.trapezoid(supply[window], time[window]) / np.ptp(time[window])
    show("idd_ma", mean * 1e3)
    show("limited_swing_mv", (output[window].max() - output[window].min()) / 2 * 1e3)


BENCHES = {
    "tia_ac":    tia_ac,
    "tia_noise": tia_noise,
    "tia_loop":  tia_loop,
    "powerup":   powerup,
    "cal":       cal,
    "prbs":      prbs_bench,
}


def main():
    parser = argparse.ArgumentParser(description="figures of one bench run")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()
    if not args.folder:
        print("error: no run folder (set SIGNOFF_DIR or --folder)",
              file=sys.stderr)
        return 2
    try:
        BENCHES[args.bench](Path(args.folder))
    except (MeasureError, RawFileError) as error:
        print(f"error: {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
