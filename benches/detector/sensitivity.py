"""ATB step at tt, 27 C, 50 mV against IB_DET, the supply and the DC level of RFOUT."""

import sys
from concurrent.futures import ThreadPoolExecutor

from detbench import BenchError, TONE_FIGURES, run_bench

# name: (supply, line of det_tone.spice, its replacement)
CASES = {
    "nominal": (1.8, None, None),
    "ib_det_8ua": (1.8, "Iibdet vdd ibdet 10u", "Iibdet vdd ibdet 8u"),
    "ib_det_12ua": (1.8, "Iibdet vdd ibdet 10u", "Iibdet vdd ibdet 12u"),
    "vdd_1v62": (1.62, None, None),
    "vdd_1v98": (1.98, None, None),
    "rfout_dc_0v35": (1.8, "V = 0.9 + amp", "V = 0.35 + amp"),
    "rfout_dc_1v0": (1.8, "V = 0.9 + amp", "V = 1.0 + amp"),
}


def run_case(name):
    vsup, old, new = CASES[name]
    swap = None if old is None else (old, new)
    figures = run_bench("det_tone.spice", TONE_FIGURES, f"sens_{name}", "tt", vsup, 27, 0.05, swap)
    figures["wave"].unlink()
    return figures


def main():
    with ThreadPoolExecutor(max_workers=3) as pool:
        try:
            results = dict(zip(CASES, pool.map(run_case, CASES)))
        except BenchError as error:
            sys.exit(f"sensitivity: {error}")

    nominal = results["nominal"]["dv_mv"]
    print("case            hold_dc_v  dv_mv   change_%")
    for name, figures in results.items():
        change = 100 * (figures["dv_mv"] / nominal - 1)
        print(f"{name:15} {figures['hold_dc_v']:9.4f}  {figures['dv_mv']:6.3f}  {change:+7.2f}")


if __name__ == "__main__":
    main()
