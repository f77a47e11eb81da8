"""ATB step at tt, 27 C, 50 mV against IB_DET, the supply and the DC level of RFOUT."""

import argparse
import sys

from detbench import BenchError, run_tone

# name: (parameter, value), with None for the nominal run
CASES = {
    "nominal": None,
    "ib_det_8ua": ("ibdet", 8e-6),
    "ib_det_12ua": ("ibdet", 12e-6),
    "vdd_1v62": ("vdd", 1.62),
    "vdd_1v98": ("vdd", 1.98),
    "rfout_dc_0v35": ("rfout_dc", 0.35),
    "rfout_dc_1v0": ("rfout_dc", 1.0),
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    args = parser.parse_args()

    # one signoff sim call for each parameter, since --at sweeps every combination
    swept = {}
    for name, change in CASES.items():
        if change:
            swept.setdefault(change[0], []).append(change[1])
    try:
        results = {"nominal": next(iter(run_tone(["tt"], {"amp": [0.05]}, args.jobs).values()))}
        for parameter, values in swept.items():
            runs = run_tone(["tt"], {"amp": [0.05], parameter: values}, args.jobs)
            for name, change in CASES.items():
                if change and change[0] == parameter:
                    results[name] = next(figures for (_, point), figures in runs.items()
                                         if abs(dict(point)[parameter] / change[1] - 1) < 1e-6)
    except (BenchError, StopIteration) as error:
        sys.exit(f"sensitivity: {error or 'a case was not run'}")

    nominal = results["nominal"]["dv_mv"]
    print("case            hold_dc_v  dv_mv   change_%")
    for name in CASES:
        figures = results[name]
        change = 100 * (figures["dv_mv"] / nominal - 1)
        print(f"{name:15} {figures['hold_dc_v']:9.4f}  {figures['dv_mv']:6.3f}  {change:+7.2f}")


if __name__ == "__main__":
    main()
