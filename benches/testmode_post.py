"""Figures of the testmode bench: S21 predicted from the detector step against S21 from .sp."""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import detector, sparam  # noqa: E402
from meas.raw import RawFileError, find_plot, read_raw  # noqa: E402

CURVE = Path(__file__).resolve().parent.parent / "data" / "detector_cal.spice"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or sys.argv[1])
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    log = (folder / "run.log").read_text(errors="replace")
    found = dict(re.findall(r"(?m)^(delta_v_mv) = (\S+)$", log))
    if "delta_v_mv" not in found:
        sys.exit(f"testmode post: {folder}/run.log holds no delta_v_mv")
    delta_v_mv = float(found["delta_v_mv"])

    try:
        plot = find_plot(read_raw(folder / "testmode_f0.raw"), "ac analysis")
        s21_db = float(sparam.db(2 * plot.vector("v(p2)"))[0])
        curve = detector.load_curve(CURVE)
    except (RawFileError, ValueError, KeyError) as error:
        sys.exit(f"testmode post: {error}")

    # A step that the curve cannot place is a detector that does not work, so it fails the row.
    try:
        predicted_db = detector.s21_db_from_amplitude(detector.amplitude_mv(curve, delta_v_mv, temp))
        error_db = abs(predicted_db - s21_db)
    except detector.DetectorCurveError as error:
        print(f"testmode post: {error}", file=sys.stderr)
        predicted_db, error_db = None, 99.0

    print(f"s21_sp_db = {s21_db:.4f}")
    if predicted_db is not None:
        print(f"s21_predicted_db = {predicted_db:.4f}")
    print(f"det_error_db = {error_db:.4f}")


if __name__ == "__main__":
    main()
