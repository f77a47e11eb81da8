"""Figures of the band bench from the raw files that benches/band.sp leaves in its run folder."""
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import noise, sparam  # noqa: E402
from benches.rf_post import PostError, load_plot  # noqa: E402

BAND_HZ = (354.2e6, 462.5e6)
WIDE_HZ = (10e6, 10e9)
EDGE_TOLERANCE = 1e-6
PORT_RESISTANCE = 50.0


@dataclass
class Sweep:
    frequency: np.ndarray
    s: np.ndarray
    nf_db: np.ndarray = None


def port_voltages(path):
    plot = load_plot(path, "ac analysis")
    missing = [name for name in ("frequency", "v(p1)", "v(p2)") if name not in plot.vectors]
    if missing:
        raise PostError(f"{path}: vector {', '.join(missing)} missing")
    return np.real(plot.vectors["frequency"]), plot.vectors["v(p1)"], plot.vectors["v(p2)"]


def two_port(folder, stem, span):
    frequency, v1_drive1, v2_drive1 = port_voltages(folder / f"{stem}_1.raw")
    frequency_2, v1_drive2, v2_drive2 = port_voltages(folder / f"{stem}_2.raw")
    if len(frequency) != len(frequency_2) or not np.allclose(frequency, frequency_2, rtol=1e-9, atol=0):
        raise PostError(f"{folder}: {stem}_1.raw and {stem}_2.raw do not share one sweep")
    if frequency.min() > span[0] * (1 + EDGE_TOLERANCE) or frequency.max() < span[1] * (1 - EDGE_TOLERANCE):
        raise PostError(f"{folder}: {stem} runs from {frequency.min() / 1e6:g} to "
                        f"{frequency.max() / 1e6:g} MHz, short of {span[0] / 1e6:g} to {span[1] / 1e6:g} MHz")
    s = sparam.from_port_voltages(v1_drive1, v2_drive1, v1_drive2, v2_drive2)
    if not np.all(np.isfinite(s)):
        raise PostError(f"{folder}: non-finite port voltages in {stem}")
    return Sweep(frequency, s)


def load(folder):
    """The band sweep with NF, and the wide sweep, of one run folder."""
    folder = Path(folder)
    band = two_port(folder, "band", BAND_HZ)
    wide = two_port(folder, "wide", WIDE_HZ)
    plot = load_plot(folder / "band_noise.raw", vector="inoise_spectrum")
    if "frequency" not in plot.vectors:
        raise PostError(f"{folder}: band_noise.raw has no frequency vector")
    if not np.allclose(np.real(plot.vectors["frequency"]), band.frequency, rtol=1e-9, atol=0):
        raise PostError(f"{folder}: the noise sweep and the band sweep differ")
    try:
        band.nf_db = noise.nf_db_from_inoise(plot.vectors["inoise_spectrum"], PORT_RESISTANCE)
    except ValueError as error:
        raise PostError(f"{folder}: {error}") from None
    return band, wide


def figures(folder):
    band, wide = load(folder)
    try:
        s21 = sparam.db(band.s[1, 0])
        s11 = sparam.db(band.s[0, 0])
        s22 = sparam.db(band.s[1, 1])
    except ValueError as error:
        raise PostError(f"{folder}: {error}") from None
    mu = np.atleast_1d(sparam.mu(wide.s))
    return {
        "s21_min_db": s21.min(),
        "s21_max_db": s21.max(),
        "s11_max_db": s11.max(),
        "s22_max_db": s22.max(),
        "nf_min_db": band.nf_db.min(),
        "nf_max_db": band.nf_db.max(),
        "mu_min": mu.min(),
    }


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR") or (argv[1] if len(argv) > 1 else None)
    if not folder:
        print("band_post: no run folder (set SIGNOFF_DIR or give it as the first argument)",
              file=sys.stderr)
        return 2
    try:
        with np.errstate(divide="raise", invalid="raise"):
            result = figures(Path(folder))
    except (PostError, FloatingPointError) as error:
        print(f"band_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if not np.isfinite(value):
            print(f"band_post: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {float(value):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
