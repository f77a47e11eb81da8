"""Runs the detector decks through signoff sim at the configured corners and reads their figures back."""

import math
import pathlib
import re
import subprocess
import tomllib

import numpy as np

BENCH_DIR = pathlib.Path(__file__).resolve().parent
ROOT = BENCH_DIR.parents[1]
CONFIG = "signoff/bukaro.toml"
LIMITS = ROOT / "signoff" / "bukaro.limits.toml"

F0 = 401.635e6
PERIOD = 1 / F0
T_ON = 600 * PERIOD
T_OFF = 1400 * PERIOD

TONE_FIGURES = ("hold_dc_v", "atb_off_v", "atb_on_v", "atb_end_v", "dv_mv", "idd_ua")
MUX_FIGURES = ("hold_dc_v", "ibdet_v", "zout_kohm", "tsel_pd_ua", "atb_test_ua", "ibtest_drop_mv",
               "tsel_open_v", "rfout_on_ff", "rfout_off_ff")
WAVE = "det_tone_atb.txt"


class BenchError(RuntimeError):
    pass


def corners():
    """The configured corners, name: (supply, temperature)."""
    with open(LIMITS, "rb") as stream:
        table = tomllib.load(stream)
    return {corner["name"]: (corner["vdd"], corner["temp"]) for corner in table["corner"]}


def simulate(bench, names, at=None, jobs=1):
    """Every run of bench at the corners names and each combination of at, as
    {(corner, ((parameter, value), ...)): figures}. The figures hold every 'name = number' line of the
    run's log and the run's folder under 'folder'."""
    command = ["signoff", "sim", "-j", str(jobs), CONFIG, bench, "--corner", ",".join(names)]
    for name, values in (at or {}).items():
        command += ["--at", f"{name}=" + ",".join(f"{value:.6g}" for value in values)]
    proc = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = proc.stdout + proc.stderr
    if proc.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {proc.returncode}:\n{output[-2000:]}")

    spec = ROOT / "build" / "signoff" / f"bukaro.sim.{bench}" / "spec" / bench
    runs = {}
    for label in re.findall(rf"^{re.escape(bench)} (.+?): ", proc.stdout, re.M):
        corner, *changes = label.split()
        key = (corner, tuple((name, float(value)) for name, value in (change.split("=", 1) for change in changes)))
        folder = spec / re.sub(r"[^\w.+-]", "_", label)
        log = folder / "run.log"
        if not log.is_file():
            raise BenchError(f"{bench} at {label}: no log at {log}")
        figures = {name: float(value) for name, value in
                   re.findall(r"^(\w+) = (\S+)$", log.read_text(errors="replace"), re.M)}
        figures["folder"] = folder
        runs[key] = figures
    wanted = len(names) * math.prod(len(values) for values in (at or {}).values())
    if len(runs) != wanted:
        raise BenchError(f"{' '.join(command)} reported {len(runs)} runs of {wanted}:\n{output[-2000:]}")
    return runs


def checked(runs, figures):
    """The runs with every figure present and finite."""
    for key, values in runs.items():
        for figure in figures:
            if not math.isfinite(values.get(figure, math.nan)):
                raise BenchError(f"run {key}: {figure} is missing or not a number, see {values['folder']}")
    return runs


def run_tone(names, at=None, jobs=1):
    return checked(simulate("det_tone", names, at, jobs), TONE_FIGURES)


def run_mux(names, jobs=1):
    return checked(simulate("det_mux", names, None, jobs), MUX_FIGURES)


def find(runs, corner, **changes):
    """The figures of the run at corner with these parameter values."""
    for (name, point), figures in runs.items():
        values = dict(point)
        if name == corner and all(math.isclose(values.get(key, math.nan), value, rel_tol=1e-6)
                                  for key, value in changes.items()):
            return figures
    raise BenchError(f"no run at {corner} {changes}")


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
