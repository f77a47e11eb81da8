#!/usr/bin/env python3
"""make slope: IB_LNA's slope, 27 C current and -40 C floor per code, at the sign-off corners and the crossings."""

import concurrent.futures
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches import deck  # noqa: E402

# Sign-off corners run through signoff sim. ss_cold repeats ss_hot here, since the deck sweeps
# the temperature itself.
SIGNOFF_CORNERS = ["tt", "ss_hot", "ff_cold"]

# Crossings that no configured corner covers: transistor corner, passives, supply
CROSSINGS = {
    "ss_rlow": ("ss", "low", 1.8),
    "ff_rhigh": ("ff", "high", 1.8),
    "ss_rnom": ("ss", "nom", 1.8),
    "ff_rnom": ("ff", "nom", 1.8),
}
CODES = ["100", "101", "110", "111", "000", "001", "010", "011"]
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
RUNS = ROOT / "build" / "slope"


class SlopeError(Exception):
    pass


def figures(log, where):
    found = {name: float(value) for name, value in FIGURE.findall(log)}
    wanted = ["core_ua", "core_slope_pct_per_k", "i2_ua", "i2_slope_pct_per_k", "spread_27c_pct", "least_cold_ratio"]
    wanted += [f"{kind}_{code}" for code in CODES for kind in ("lna_ua_27c", "slope_pct_per_k", "cold_ratio")]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise SlopeError(f"{where}: the sweep printed no {', '.join(missing[:3])}")
    return found


def signoff_corner(corner):
    done = subprocess.run(["signoff", "sim", "signoff/bukaro.toml", "ptat_sweep", "--corner", corner],
                          cwd=ROOT, capture_output=True, text=True)
    log_path = ROOT / "build" / "signoff" / "bukaro.sim.ptat_sweep" / "spec" / "ptat_sweep" / corner / "run.log"
    if done.returncode != 0 or not log_path.exists():
        raise SlopeError(f"{corner}: signoff sim failed: {(done.stdout + done.stderr).strip()[-300:]}")
    return figures(log_path.read_text(), corner)


def crossing(name):
    fet, passives, supply = CROSSINGS[name]
    body = (ROOT / "benches" / "ptat" / "sweep.sp").read_text().splitlines()
    body = [line for line in body[1:] if not line.startswith(".include")]
    text = "\n".join([f"* sweep at {name}", deck.models(fet, passives), f".param vdd={supply}", ".temp 27",
                      deck.inline(ROOT / "blocks" / "bukaro_ptat.spice"), *body]) + "\n"
    folder = RUNS / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "sweep.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    if done.returncode != 0 or re.search(r"^\s*error", log, flags=re.I | re.M):
        raise SlopeError(f"{name}: ngspice failed, see {folder / 'ngspice.log'}")
    return figures(log, name)


def main():
    results = {}
    try:
        for corner in SIGNOFF_CORNERS:
            results[corner] = signoff_corner(corner)
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            for name, found in zip(CROSSINGS, pool.map(crossing, CROSSINGS)):
                results[name] = found
    except (SlopeError, OSError, RuntimeError) as error:
        print(f"make slope: {error}", file=sys.stderr)
        return 1

    print("IB_LNA per code (schematic): 27 C current in uA, slope at 27 C in %/K, -40 C over 27 C")
    print(f"{'corner':9s} " + " ".join(f"{code:>17s}" for code in CODES))
    for name, found in results.items():
        cells = [f"{found[f'lna_ua_27c_{code}']:6.1f} {found[f'slope_pct_per_k_{code}']:5.2f} {found[f'cold_ratio_{code}']:4.2f}"
                 for code in CODES]
        print(f"{name:9s} " + " ".join(f"{cell:>17s}" for cell in cells))
    print()
    print(f"{'corner':9s} {'spread %':>8s} {'least cold':>10s} {'core uA':>8s} {'core %/K':>9s} {'I2 uA':>6s} {'I2 %/K':>7s}")
    for name, found in results.items():
        print(f"{name:9s} {found['spread_27c_pct']:8.2f} {found['least_cold_ratio']:10.3f} {found['core_ua']:8.2f} "
              f"{found['core_slope_pct_per_k']:9.3f} {found['i2_ua']:6.2f} {found['i2_slope_pct_per_k']:7.3f}")
    print("tt, ss_hot and ff_cold at their own supplies through signoff sim; the crossings at 1.8 V from $PDK_ROOT")
    return 0


if __name__ == "__main__":
    sys.exit(main())
