"""Runs the detector unit decks at one corner and reads their figures back."""

import math
import pathlib
import re
import subprocess

import numpy as np

BENCH_DIR = pathlib.Path(__file__).resolve().parent
ROOT = BENCH_DIR.parents[1]
BUILD = ROOT / "build" / "detector"

F0 = 401.635e6
PERIOD = 1 / F0
T_ON = 600 * PERIOD
T_OFF = 1400 * PERIOD

# name: (section of corners.lib, supply, temperature)
CORNERS = {
    "tt": ("tt", 1.8, 27),
    "ss_hot": ("ss_rhigh", 1.62, 85),
    "ss_cold": ("ss_rhigh", 1.62, -40),
    "ff_cold": ("ff_rlow", 1.98, -40),
}

TONE_FIGURES = ("hold_dc_v", "atb_off_v", "atb_on_v", "atb_end_v", "dv_mv", "idd_ua")
MUX_FIGURES = ("hold_dc_v", "ibdet_v", "zout_kohm", "tsel_pd_ua", "atb_test_ua", "ibtest_drop_mv",
               "tsel_open_v", "rfout_on_ff", "rfout_off_ff")
WAVE = "det_tone_atb.txt"


class BenchError(RuntimeError):
    pass


def bench_deck(name, section, vsup, temp, amp=None, swap=None):
    text = (BENCH_DIR / name).read_text()
    if swap is not None:
        if text.count(swap[0]) != 1:
            raise BenchError(f"{name} does not hold '{swap[0]}' exactly once")
        text = text.replace(swap[0], swap[1])
    params = f".param vsup={vsup}" + ("" if amp is None else f" amp={amp:.6g}")
    swaps = {
        ".param vsup=1.8" + ("" if amp is None else " amp=0.05"): params,
        ".lib corners.lib tt": f".lib {BENCH_DIR / 'corners.lib'} {section}",
        ".temp 27": f".temp {temp}",
        ".include ../../blocks/bukaro_det.spice": f".include {ROOT / 'blocks' / 'bukaro_det.spice'}",
    }
    for old, new in swaps.items():
        if text.count(old + "\n") != 1:
            raise BenchError(f"{name} no longer holds the line '{old}'")
        text = text.replace(old + "\n", new + "\n")
    return text


def run_bench(name, figures, tag, section, vsup, temp, amp=None, swap=None):
    run_dir = BUILD / "runs" / tag
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text("set num_threads=1\n")
    deck = run_dir / name
    deck.write_text(bench_deck(name, section, vsup, temp, amp, swap))
    (run_dir / WAVE).unlink(missing_ok=True)

    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (run_dir / "ngspice.log").write_text(log)
    if proc.returncode != 0:
        raise BenchError(f"{tag}: ngspice exited with {proc.returncode}, see {run_dir / 'ngspice.log'}")
    if "failed" in log or "Timestep too small" in log:
        raise BenchError(f"{tag}: a measurement or the transient failed, see {run_dir / 'ngspice.log'}")

    values = {}
    for figure in figures:
        found = re.findall(rf"^{figure} = (\S+)$", log, re.M)
        if len(found) != 1:
            raise BenchError(f"{tag}: {figure} was not printed, see {run_dir / 'ngspice.log'}")
        value = float(found[0])
        if not math.isfinite(value):
            raise BenchError(f"{tag}: {figure} = {value}")
        values[figure] = value
    values["wave"] = run_dir / WAVE
    return values


def run_tone(tag, section, vsup, temp, amp):
    return run_bench("det_tone.spice", TONE_FIGURES, tag, section, vsup, temp, amp)


def run_mux(tag, section, vsup, temp):
    return run_bench("det_mux.spice", MUX_FIGURES, tag, section, vsup, temp)


def reading(wave_file):
    """One-period running average of ATB, the value a DC meter shows."""
    data = np.loadtxt(wave_file)
    samples = 100
    step = PERIOD / samples
    time = np.arange(data[0, 0], data[-1, 0], step)
    volts = np.interp(time, data[:, 0], data[:, 1])
    area = np.concatenate(([0.0], np.cumsum((volts[1:] + volts[:-1]) / 2 * step)))
    return time[samples:], (area[samples:] - area[:-samples]) / PERIOD


def settle_time(time, meter, t_switch, t_end, start, final, band=0.01):
    """Time from t_switch until the reading stays within band of the step."""
    window = (time > t_switch) & (time <= t_end)
    error = np.abs(meter[window] - final)
    outside = np.nonzero(error > band * abs(final - start))[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(error) - 1:
        return math.inf
    return time[window][outside[-1] + 1] - t_switch
