import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from test_rf_post import db20, pad_expected

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
POST = ROOT / "benches" / "band_post.py"


def run_post(folder):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(POST), str(folder)], capture_output=True,
                          text=True, env=env)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines()) if done.returncode == 0 else {}
    return done, {key: float(value) for key, value in figures.items()}


@pytest.fixture(scope="module")
def pad_band(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pad_band")
    shutil.copy(CASES / "band_ports.sp", folder)
    shutil.copy(CASES / "pad_dut.sp", folder / "dut.sp")
    run = subprocess.run(["ngspice", "-b", "band_ports.sp"], cwd=folder, capture_output=True,
                         text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert run.returncode == 0, run.stdout + run.stderr
    return folder


def test_pad_over_the_band(pad_band):
    done, got = run_post(pad_band)
    assert done.returncode == 0, done.stderr
    expected = pad_expected()
    for name in ("s21_min_db", "s21_max_db"):
        assert got[name] == pytest.approx(db20(expected["s21"]), abs=0.005)
    assert got["s11_max_db"] == pytest.approx(db20(expected["s11"]), abs=0.005)
    assert got["s22_max_db"] == pytest.approx(db20(expected["s22"]), abs=0.005)
    assert got["nf_max_db"] == pytest.approx(expected["nf_db"], abs=0.01)
    assert got["nf_min_db"] == pytest.approx(expected["nf_db"], abs=0.01)
    assert got["mu_min"] == pytest.approx(expected["mu"], rel=1e-4)


def test_missing_or_garbled_files_fail(pad_band, tmp_path):
    for path in pad_band.glob("*.raw"):
        shutil.copy(path, tmp_path)
    (tmp_path / "wide_2.raw").unlink()
    done, _ = run_post(tmp_path)
    assert done.returncode != 0 and "wide_2.raw" in done.stderr

    shutil.copy(pad_band / "wide_2.raw", tmp_path)
    noise = tmp_path / "band_noise.raw"
    noise.write_bytes(noise.read_bytes()[:-100])
    done, _ = run_post(tmp_path)
    assert done.returncode != 0 and "band_noise.raw" in done.stderr
