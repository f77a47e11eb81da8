"""make sweeps: two-tone IIP3 and the 354.2 to 462.5 MHz band at the four corners, through signoff sim."""
import csv
import re
import shutil
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import band_post  # noqa: E402
from meas import sparam  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/bukaro.toml"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
OUT = ROOT / "build" / "sweeps"
IIP3_BUDGET_DBM = (-18.0, -20.0)


class SweepError(Exception):
    pass


def run_folder(bench, corner):
    return ROOT / "build" / "signoff" / f"bukaro.sim.{bench}" / "spec" / bench / corner


def signoff_sim(bench, corner):
    """Run one bench at one corner and return its figures and the folder it ran in."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    line = next((line for line in done.stdout.splitlines() if line.startswith(f"{bench} {corner}:")), "")
    found = {}
    for key, value in re.findall(r"\b(\w+)=([^,\s]+)", line.split(":", 1)[1] if line else ""):
        try:
            found[key] = float(value)
        except ValueError:
            continue
    if done.returncode != 0 or not found:
        raise SweepError(f"{' '.join(command)} failed:\n{done.stdout[-1500:]}{done.stderr[-1500:]}")
    return found, run_folder(bench, corner)


def band_rows(corner, folder):
    band, _ = band_post.load(folder)
    rows = []
    for index, frequency in enumerate(band.frequency):
        s = band.s[:, :, index]
        rows.append({"corner": corner, "frequency_mhz": frequency / 1e6,
                     "s21_db": sparam.db(s[1, 0]), "s11_db": sparam.db(s[0, 0]),
                     "s22_db": sparam.db(s[1, 1]), "s12_db": sparam.db(s[0, 1]),
                     "nf_db": band.nf_db[index]})
    return rows


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value
                             for key, value in row.items()})


def sweep(bench, results, failures):
    for corner in CORNERS:
        print(f"sweeps: {bench} at {corner}", flush=True)
        try:
            figures, folder = signoff_sim(bench, corner)
            if bench == "band":
                write_csv(OUT / f"band_{corner}.csv", band_rows(corner, folder))
            else:
                shutil.copy(folder / "iip3_levels.csv", OUT / f"iip3_levels_{corner}.csv")
            results[bench, corner] = figures
        except (SweepError, band_post.PostError, OSError, ValueError) as error:
            failures.append(f"{bench} at {corner}: {error}")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    results, failures = {}, []

    # One bench a thread: two simulations at a time, and never one bench twice at once, since
    # signoff sim gives a bench one run folder.
    threads = [threading.Thread(target=sweep, args=(bench, results, failures)) for bench in ("iip3", "band")]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()

    summary = []
    for corner in CORNERS:
        iip3 = results.get(("iip3", corner), {})
        band = results.get(("band", corner), {})
        summary.append({"corner": corner, "code": iip3.get("code", band.get("code", float("nan"))),
                        **{f"iip3_{key}": iip3.get(key, float("nan")) for key in (
                            "iip3_dbm", "iip3_free_dbm", "fundamental_slope", "im3_slope",
                            "gain_db", "oip3_dbm", "fit_from_dbm", "fit_to_dbm")},
                        **{f"band_{key}": band.get(key, float("nan")) for key in (
                            "s21_min_db", "s21_max_db", "s11_max_db", "s22_max_db", "nf_min_db",
                            "nf_max_db", "mu_min")}})
    write_csv(OUT / "summary.csv", summary)

    print("\nsweeps, extracted core (LNA, buffer, detector and PTAT), "
          f"from signoff sim {CONFIG} BENCH --corner C --samples 0")
    print(f"{'corner':8} {'code':>4} {'IIP3':>7} {'free':>7} {'slope1':>6} {'slope3':>6} "
          f"{'fit from/to dBm':>15} {'S21 band':>13} {'S11 max':>7} {'S22 max':>7} {'NF band':>11}")
    for row in summary:
        print(f"{row['corner']:8} {row['code']:4.0f} {row['iip3_iip3_dbm']:7.2f} "
              f"{row['iip3_iip3_free_dbm']:7.2f} {row['iip3_fundamental_slope']:6.3f} "
              f"{row['iip3_im3_slope']:6.3f} {row['iip3_fit_from_dbm']:7.0f}/{row['iip3_fit_to_dbm']:<7.0f} "
              f"{row['band_s21_min_db']:6.2f}/{row['band_s21_max_db']:<6.2f} {row['band_s11_max_db']:7.2f} "
              f"{row['band_s22_max_db']:7.2f} {row['band_nf_min_db']:5.2f}/{row['band_nf_max_db']:<5.2f}")
    print("IIP3 in dBm a tone, from lines of slope 1 and 3 (free: the fitted lines); S21, S11, S22 "
          "and NF in dB over 354.2 to 462.5 MHz")

    misses = []
    for row in summary:
        value = row["iip3_iip3_dbm"]
        if not np.isfinite(value):
            continue
        if value < IIP3_BUDGET_DBM[1]:
            misses.append(f"{row['corner']} IIP3 {value:.2f} dBm is below the -20 dBm worst-case budget")
        for name in ("iip3_fundamental_slope", "iip3_im3_slope"):
            aim = 1.0 if "fundamental" in name else 3.0
            if abs(row[name] - aim) > 0.1 * aim:
                misses.append(f"{row['corner']} {name[5:]} is {row[name]:.3f}, not near {aim:g}")
    for line in misses:
        print(f"note: {line}")
    for line in failures:
        print(f"FAILED: {line}", file=sys.stderr)
    print(f"csv in {OUT.relative_to(ROOT)}/")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
