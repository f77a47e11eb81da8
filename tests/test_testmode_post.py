"""The testmode post: S21 predicted from the detector step against S21 from .sp."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "testmode_post.py"
CURVE = ROOT / "data" / "detector_cal.spice"

# port 2 sees half the source through a matched 50 ohm divider, so S21 is 0 dB
MATCHED = """* matched through connection
V1 s1 0 dc 0 ac 1
R1 s1 p2 50
R2 p2 0 50
.control
ac lin 1 401.635e6 401.635e6
write testmode_f0.raw v(p2)
.endc
.end
"""


def curve_point(temp):
    text = CURVE.read_text()
    for index, found_temp, dv, amp in re.findall(
            r"detcal_temp_(\d+) = (\S+) detcal_dv_mv_\1 = (\S+) detcal_amp_mv_\1 = (\S+)", text):
        if float(found_temp) == temp and 40 < float(amp) < 70:
            return float(dv), float(amp)
    raise AssertionError("no curve point near 50 mV at 27 C")


@pytest.fixture
def folder(tmp_path):
    (tmp_path / "matched.sp").write_text(MATCHED)
    run = subprocess.run(["ngspice", "-b", "matched.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0 and (tmp_path / "testmode_f0.raw").exists(), run.stdout + run.stderr
    return tmp_path


def post(folder, delta_v_mv, temp="27"):
    (folder / "run.log").write_text(f"delta_v_mv = {delta_v_mv}\n")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_TEMP"] = temp
    run = subprocess.run([sys.executable, str(POST), str(folder)], capture_output=True, text=True, env=environment)
    return run, dict((name, float(value)) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", run.stdout))


def test_error_against_known_s21(folder):
    dv, amp = curve_point(27)
    run, figures = post(folder, dv)
    assert run.returncode == 0, run.stderr
    expected = 20 * math.log10(amp / (math.sqrt(2 * 50 * 10 ** (-6.5)) * 1e3))
    assert figures["s21_sp_db"] == pytest.approx(0.0, abs=1e-3)
    assert figures["s21_predicted_db"] == pytest.approx(expected, abs=0.01)
    assert figures["det_error_db"] == pytest.approx(abs(expected), abs=0.01)


def test_step_that_the_curve_cannot_place_fails_the_row(folder):
    run, figures = post(folder, -0.5)
    assert run.returncode == 0
    assert figures["det_error_db"] == 99
    assert "s21_predicted_db" not in figures


def test_missing_sweep_fails(folder):
    (folder / "testmode_f0.raw").unlink()
    run, figures = post(folder, 5.0)
    assert run.returncode != 0 and "testmode_f0.raw" in run.stderr
    assert "det_error_db" not in figures


def test_log_without_step_fails(folder):
    (folder / "run.log").write_text("nothing here\n")
    run = subprocess.run([sys.executable, str(POST), str(folder)], capture_output=True, text=True)
    assert run.returncode != 0 and "delta_v_mv" in run.stderr
