#!/usr/bin/env python3
"""Temperature sweep of IB_LNA at three slope codes and every corner of corners.lib."""

import argparse
import concurrent.futures
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "ptat"
CORNERS = ["tt", "ss", "ff", "ss_rlow", "ff_rhigh", "ss_rhigh", "ff_rlow"]
CODES = ["100", "000", "011"]
CODE_VALUE = {"100": -4, "101": -3, "110": -2, "111": -1, "000": 0, "001": 1, "010": 2, "011": 3}


class MeasureError(Exception):
    pass


def write_deck(corner, codes, folder):
    deck = (BENCH / "sweep.sp").read_text()
    deck = re.sub(r"^\.lib corners\.lib tt$", f".lib {BENCH / 'corners.lib'} {corner}", deck, flags=re.M)
    deck = deck.replace(".include ../../blocks/", f".include {ROOT / 'blocks'}/")
    deck, count = re.subn(r"^foreach code .*$", "foreach code " + " ".join(codes), deck, flags=re.M)
    if count != 1 or str(BENCH / "corners.lib") not in deck:
        raise MeasureError("sweep.sp no longer has the lines this script rewrites")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "sweep.sp").write_text(deck)


def run_corner(corner, codes):
    folder = ROOT / "build" / "slope" / corner
    for old in folder.glob("sweep_*.txt"):
        old.unlink()
    write_deck(corner, codes, folder)
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"{corner}: ngspice exited with {result.returncode}, see {folder / 'ngspice.log'}")
    if re.search(r"^\s*error", result.stdout + result.stderr, flags=re.I | re.M):
        raise MeasureError(f"{corner}: ngspice reported an error, see {folder / 'ngspice.log'}")
    rows = {}
    core = re.search(r"^core_ua (\S+) slope_pct_per_k (\S+) cold_ratio \S+ i2_ua (\S+) slope_pct_per_k (\S+)", result.stdout, flags=re.M)
    if not core:
        raise MeasureError(f"{corner}: the core line is missing, see {folder / 'ngspice.log'}")
    rows["core"] = [float(value) for value in core.groups()]
    for code in codes:
        rows[code] = measure(folder / f"sweep_{code}.txt", corner, code)
    return corner, rows


def current_at(temp, current, target, where):
    hits = np.flatnonzero(np.isclose(temp, target, atol=1e-6))
    if len(hits) != 1:
        raise MeasureError(f"{where}: no sweep point at {target} C")
    value = current[hits[0]]
    if not np.isfinite(value) or value <= 0:
        raise MeasureError(f"{where}: current at {target} C is {value}")
    return value


def measure(path, corner, code):
    where = f"{corner} code {code}"
    if not path.exists():
        raise MeasureError(f"{where}: {path.name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 3 or data.shape[1] < 2:
        raise MeasureError(f"{where}: {path.name} is empty")
    temp, lna = data[:, 0], data[:, 1]
    i27 = current_at(temp, lna, 27, where)
    slope = (current_at(temp, lna, 28, where) - current_at(temp, lna, 26, where)) / 2 / i27 * 100
    cold = current_at(temp, lna, -40, where) / i27
    hot = current_at(temp, lna, 85, where) / i27
    if lna.min() < 1e-6:
        raise MeasureError(f"{where}: IB_LNA fell to {lna.min():.3g} A in the sweep, the core is off")
    return {"i27": i27 * 1e6, "slope": slope, "cold": cold, "hot": hot}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=CORNERS, choices=CORNERS)
    parser.add_argument("--all-codes", action="store_true", help="sweep all 8 codes, not just 100 000 011")
    args = parser.parse_args()
    codes = list(CODE_VALUE) if args.all_codes else CODES

    results = {}
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
            for corner, rows in pool.map(lambda c: run_corner(c, codes), args.corners):
                results[corner] = rows
    except (MeasureError, OSError, ValueError) as error:
        print(f"make slope: {error}", file=sys.stderr)
        return 1

    print(f"{'corner':9s} {'code':>4s} {'k':>3s} {'I27 uA':>8s} {'slope %/K':>10s} {'-40/27':>7s} {'85/27':>7s}")
    spreads = {}
    for corner in args.corners:
        rows = results[corner]
        for code in codes:
            row = rows[code]
            print(f"{corner:9s} {code:>4s} {CODE_VALUE[code]:>3d} {row['i27']:8.2f} {row['slope']:10.3f} "
                  f"{row['cold']:7.3f} {row['hot']:7.3f}")
        currents = np.array([rows[code]["i27"] for code in codes])
        spreads[corner] = (currents.max() - currents.min()) / currents.mean() * 100
    print()
    print(f"{'corner':9s} {'spread %':>8s} {'core uA':>8s} {'core %/K':>9s} {'I2 uA':>6s} {'I2 %/K':>7s}")
    for corner in args.corners:
        core_ua, core_slope, i2_ua, i2_slope = results[corner]["core"]
        print(f"{corner:9s} {spreads[corner]:8.2f} {core_ua:8.2f} {core_slope:9.3f} {i2_ua:6.2f} {i2_slope:7.3f}")
    print("spread: of the 27 C IB_LNA across the codes above; core and I2 at 27 C")
    return 0


if __name__ == "__main__":
    sys.exit(main())
