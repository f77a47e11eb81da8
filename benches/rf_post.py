"""Figures of the rf bench from the raw files that benches/rf.sp leaves in its run folder."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import noise, sparam  # noqa: E402
from meas.raw import RawFileError, find_plot, read_raw  # noqa: E402

F0_HZ = 401.635e6
F0_TOLERANCE = 1e-6
SWEEP_HZ = (10e6, 10e9)
PORT_RESISTANCE = 50.0
AC_VECTORS = ("v(p1)", "v(p2)", "v(ltank)", "v(rfout)")


class PostError(Exception):
    pass


def load_plot(path, name_part=None, vector=None):
    try:
        plots = read_raw(path)
    except RawFileError as error:
        raise PostError(str(error)) from None
    try:
        return find_plot(plots, name_part, vector)
    except RawFileError as error:
        raise PostError(f"{path}: {error}") from None


def load_ac(folder, name):
    path = folder / name
    plot = load_plot(path, "ac analysis")
    missing = [vector for vector in ("frequency",) + AC_VECTORS if vector not in plot.vectors]
    if missing:
        raise PostError(f"{path}: vector {', '.join(missing)} missing "
                        f"(found {', '.join(plot.vectors)})")
    frequency = np.real(plot.vectors["frequency"])
    vectors = {vector: np.asarray(plot.vectors[vector], dtype=complex) for vector in AC_VECTORS}
    return path, frequency, vectors


def at_f0(path, frequency, vectors):
    hits = np.flatnonzero(np.abs(frequency - F0_HZ) <= F0_TOLERANCE * F0_HZ)
    if len(hits) != 1:
        raise PostError(f"{path}: expected one point at {F0_HZ / 1e6} MHz, found {len(hits)} "
                        f"among {len(frequency)}")
    return {vector: values[hits[0]] for vector, values in vectors.items()}


def two_port(drive_1, drive_2):
    return sparam.from_port_voltages(drive_1["v(p1)"], drive_1["v(p2)"],
                                     drive_2["v(p1)"], drive_2["v(p2)"])


def figures(folder):
    sweep_1_path, sweep_1_freq, sweep_1 = load_ac(folder, "rf_sweep_1.raw")
    sweep_2_path, sweep_2_freq, sweep_2 = load_ac(folder, "rf_sweep_2.raw")
    f0_1 = at_f0(*load_ac(folder, "rf_f0_1.raw"))
    f0_2 = at_f0(*load_ac(folder, "rf_f0_2.raw"))

    noise_path = folder / "rf_noise.raw"
    noise_plot = load_plot(noise_path, vector="inoise_spectrum")
    if "frequency" not in noise_plot.vectors:
        raise PostError(f"{noise_path}: vector frequency missing")
    noise_at_f0 = at_f0(noise_path, np.real(noise_plot.vectors["frequency"]),
                        {"inoise_spectrum": noise_plot.vectors["inoise_spectrum"]})

    # sweep
    if len(sweep_1_freq) != len(sweep_2_freq) or not np.allclose(sweep_1_freq, sweep_2_freq,
                                                                   rtol=1e-9, atol=0):
        raise PostError(f"{sweep_1_path} and {sweep_2_path} do not share one frequency sweep")
    if sweep_1_freq.min() > SWEEP_HZ[0] * (1 + F0_TOLERANCE) or \
            sweep_1_freq.max() < SWEEP_HZ[1] * (1 - F0_TOLERANCE):
        raise PostError(f"{sweep_1_path}: the sweep runs from {sweep_1_freq.min() / 1e6:g} to "
                        f"{sweep_1_freq.max() / 1e6:g} MHz, it must cover 10 MHz to 10 GHz")
    s_sweep = two_port(sweep_1, sweep_2)
    if not np.all(np.isfinite(s_sweep)):
        raise PostError(f"{sweep_1_path}, {sweep_2_path}: non-finite port voltages in the sweep")
    stability = np.atleast_1d(sparam.mu(s_sweep))
    worst = int(np.argmin(stability))

    s_f0 = two_port(f0_1, f0_2)
    try:
        result = {
            "s21_db": sparam.db(s_f0[1, 0]),
            "s11_db": sparam.db(s_f0[0, 0]),
            "s22_db": sparam.db(s_f0[1, 1]),
            "s12_db": sparam.db(s_f0[0, 1]),
            "nf_db": noise.nf_db_from_inoise(noise_at_f0["inoise_spectrum"], PORT_RESISTANCE),
            "mu_min": stability[worst],
            "mu_min_freq_mhz": sweep_1_freq[worst] / 1e6,
            "buf_gain_db": sparam.db(f0_1["v(rfout)"] / f0_1["v(ltank)"]),
        }
    except (ValueError, ZeroDivisionError, FloatingPointError) as error:
        raise PostError(f"{folder}: {error}") from None
    for name, value in result.items():
        if not np.isfinite(value):
            raise PostError(f"{folder}: {name} is {value}")
    return result


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR") or (argv[1] if len(argv) > 1 else None)
    if not folder:
        print("rf_post: no run folder (set SIGNOFF_DIR or give it as the first argument)",
              file=sys.stderr)
        return 2
    try:
        with np.errstate(divide="raise", invalid="raise"):
            result = figures(Path(folder))
    except FloatingPointError as error:
        print(f"rf_post: {folder}: arithmetic failed ({error})", file=sys.stderr)
        return 1
    except PostError as error:
        print(f"rf_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {float(value):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
