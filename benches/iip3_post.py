"""Figures of the iip3 bench from the raw files that benches/iip3.sp leaves in its run folder."""
import csv
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import twotone  # noqa: E402
from meas.raw import RawFileError, find_plot, read_raw  # noqa: E402

LOWER_HZ = 401.135e6
UPPER_HZ = 402.135e6
WINDOW_S = (0.3e-6, 1.3e-6)
PORT_RESISTANCE = 50.0
LEVELS_CSV = "iip3_levels.csv"


class PostError(Exception):
    pass


def level(path):
    try:
        plot = find_plot(read_raw(path), "transient")
    except RawFileError as error:
        raise PostError(str(error)) from None
    missing = [name for name in ("time", "v(p2)", "v(src1)") if name not in plot.vectors]
    if missing:
        raise PostError(f"{path}: vector {', '.join(missing)} missing")
    time = np.real(plot.vectors["time"])
    products = twotone.mixing_products(LOWER_HZ, UPPER_HZ)
    try:
        source = twotone.tone_phasors(time, np.real(plot.vectors["v(src1)"]), products, *WINDOW_S)
        output = twotone.tone_phasors(time, np.real(plot.vectors["v(p2)"]), products, *WINDOW_S)
    except ValueError as error:
        raise PostError(f"{path}: {error}") from None

    # The source is an open-circuit voltage, so its available power is |V|^2 / (8 R).
    available = [abs(source[round(f, 3)]) ** 2 / (8 * PORT_RESISTANCE) for f in (LOWER_HZ, UPPER_HZ)]
    if min(available) <= 0 or abs(10 * np.log10(available[0] / available[1])) > 0.01:
        raise PostError(f"{path}: the two tones at the source differ or are missing")
    im3_low = round(2 * LOWER_HZ - UPPER_HZ, 3)
    im3_high = round(2 * UPPER_HZ - LOWER_HZ, 3)
    fundamental = [abs(output[round(f, 3)]) for f in (LOWER_HZ, UPPER_HZ)]
    im3 = [abs(output[im3_low]), abs(output[im3_high])]
    return {
        "pin_dbm": 10 * np.log10(np.mean(available) / 1e-3),
        "fundamental_dbm": float(twotone.power_dbm(np.sqrt(np.mean(np.square(fundamental))))),
        "im3_dbm": float(twotone.power_dbm(np.sqrt(np.mean(np.square(im3))))),
        "im3_low_dbm": float(twotone.power_dbm(im3[0])),
        "im3_high_dbm": float(twotone.power_dbm(im3[1])),
    }


def figures(folder):
    paths = sorted(folder.glob("iip3_*.raw"))
    if not paths:
        raise PostError(f"{folder}: no iip3_*.raw files")
    levels = sorted((level(path) for path in paths), key=lambda row: row["pin_dbm"])
    with open(folder / LEVELS_CSV, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(levels[0]))
        writer.writeheader()
        writer.writerows(levels)
    try:
        found = twotone.intercept([row["pin_dbm"] for row in levels],
                                  [row["fundamental_dbm"] for row in levels],
                                  [row["im3_dbm"] for row in levels])
    except ValueError as error:
        raise PostError(f"{folder}: {error}") from None
    used = [levels[index]["pin_dbm"] for index in found.used]
    return {
        "iip3_dbm": found.iip3_dbm,
        "oip3_dbm": found.oip3_dbm,
        "gain_db": found.gain_db,
        "fundamental_slope": found.fundamental_slope,
        "im3_slope": found.im3_slope,
        "iip3_free_dbm": found.iip3_free_dbm,
        "fit_from_dbm": min(used),
        "fit_to_dbm": max(used),
        "levels": len(levels),
    }


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR") or (argv[1] if len(argv) > 1 else None)
    if not folder:
        print("iip3_post: no run folder (set SIGNOFF_DIR or give it as the first argument)",
              file=sys.stderr)
        return 2
    try:
        result = figures(Path(folder))
    except PostError as error:
        print(f"iip3_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {float(value):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
