"""Detector figures at the configured corners, with the amplitude error of the tt curve."""

import argparse
import math
import sys

import numpy as np

from detbench import (ROOT, T_OFF, T_ON, WAVE, BenchError, corners, find, reading, run_mux, run_tone,
                      settle_time)

sys.path.insert(0, str(ROOT))
from meas import detector  # noqa: E402

AMPS_MV = (20, 50, 100)
CURVE = ROOT / "data" / "detector_cal.spice"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    args = parser.parse_args()

    try:
        curve = detector.load_curve(CURVE)
    except detector.DetectorCurveError as error:
        sys.exit(f"corners: {error}")
    table = corners()
    names = list(table)

    # The waveforms live in the run folders, which the next det_tone call empties, so they are
    # read before the mux runs.
    tones = {}
    try:
        runs = run_tone(names, {"amp": [amp / 1000 for amp in AMPS_MV]}, args.jobs)
        for corner in names:
            for amp in AMPS_MV:
                figures = find(runs, corner, amp=amp / 1000)
                time, meter = reading(figures["folder"] / WAVE)
                off, on, end = figures["atb_off_v"], figures["atb_on_v"], figures["atb_end_v"]
                figures["settle_on_ns"] = 1e9 * settle_time(time, meter, T_ON, T_OFF, off, on)
                figures["settle_off_ns"] = 1e9 * settle_time(time, meter, T_OFF, time[-1], on, end)
                tones[(corner, amp)] = figures
        mux_runs = run_mux(names, args.jobs)
        muxes = {corner: find(mux_runs, corner) for corner in names}
    except (BenchError, OSError, ValueError) as error:
        sys.exit(f"corners: {error}")

    print("corner   amp_mv  dv_mv    pred_mv  error_db  settle_on_ns  settle_off_ns")
    worst_error = 0.0
    worst_settle = 0.0
    for (corner, amp), figures in tones.items():
        temp = table[corner][1]
        try:
            predicted = detector.amplitude_mv(curve, figures["dv_mv"], temp)
        except detector.DetectorCurveError as error:
            sys.exit(f"corners: {corner}, {amp} mV: {error}")
        error_db = 20 * math.log10(predicted / amp)
        if corner != "tt":
            worst_error = max(worst_error, abs(error_db))
        worst_settle = max(worst_settle, figures["settle_on_ns"], figures["settle_off_ns"])
        print(f"{corner:8} {amp:6}  {figures['dv_mv']:7.3f}  {predicted:7.2f}  {error_db:+8.3f}  "
              f"{figures['settle_on_ns']:12.0f}  {figures['settle_off_ns']:13.0f}")

    columns = (("hold_dc_v", "9.4f"), ("ibdet_v", "7.3f"), ("zout_kohm", "9.2f"), ("tsel_pd_ua", "10.3f"),
               ("atb_test_ua", "11.4f"), ("ibtest_drop_mv", "14.1f"), ("tsel_open_v", "11.4f"),
               ("rfout_on_ff", "11.1f"), ("rfout_off_ff", "12.1f"))
    print()
    print("corner   idd_ua  " + "  ".join(name for name, _ in columns))
    for corner, figures in muxes.items():
        idd = np.mean([tones[(corner, amp)]["idd_ua"] for amp in AMPS_MV])
        cells = "  ".join(f"{figures[name]:{width}}" for name, width in columns)
        print(f"{corner:8} {idd:6.2f}  {cells}")

    print()
    print(f"curve_error_db = {worst_error:.3f}")
    print(f"settle_max_ns = {worst_settle:.0f}")
    print(f"hold_dc_v_max = {max(figures['hold_dc_v'] for figures in muxes.values()):.4f}")
    print(f"zout_kohm_max = {max(figures['zout_kohm'] for figures in muxes.values()):.2f}")


if __name__ == "__main__":
    main()
