import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import twotone

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
POST = ROOT / "benches" / "iip3_post.py"
LOWER, UPPER = 401.135e6, 402.135e6
WINDOW = (0.3e-6, 1.3e-6)


def uneven_time(seed=1):
    # simulator-like steps between 20 and 60 ps
    steps = np.random.default_rng(seed).uniform(20e-12, 60e-12, size=40000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= 1.31e-6]


def cubic_levels(gain, iip3_dbm, levels_dbm):
    """Fundamental and IM3 output power of v = a1 x + a3 x^3 driven by two equal tones."""
    a1 = gain
    a3 = -4 / 3 * a1 / (2 * 50 * 1e-3 * 10 ** (iip3_dbm / 10))
    fundamental, im3 = [], []
    for level in levels_dbm:
        amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (level / 10))
        fundamental.append(twotone.power_dbm(a1 * amplitude + 9 / 4 * a3 * amplitude ** 3))
        im3.append(twotone.power_dbm(3 / 4 * a3 * amplitude ** 3))
    return fundamental, im3


def test_phasors_of_set_tones_on_uneven_steps():
    time = uneven_time()
    tones = {LOWER: 0.2 * np.exp(0.3j), UPPER: 0.19 * np.exp(-1.1j),
             2 * LOWER - UPPER: 2e-5 * np.exp(2.0j), 2 * UPPER - LOWER: 1e-5 * np.exp(-0.4j)}
    signal = 0.05 + sum(abs(value) * np.cos(2 * np.pi * frequency * time + np.angle(value))
                        for frequency, value in tones.items())
    found = twotone.tone_phasors(time, signal, twotone.mixing_products(LOWER, UPPER), *WINDOW)
    for frequency, value in tones.items():
        assert abs(found[round(frequency, 3)] - value) < 1e-3 * abs(value)
    assert found[0.0].real == pytest.approx(0.05, rel=1e-6)
    assert abs(found[round(3 * LOWER - 2 * UPPER, 3)]) < 1e-9


def test_mixing_products_near_carrier():
    products = twotone.mixing_products(LOWER, UPPER, order=3)
    near = [f for f in products if 390e6 < f < 410e6]
    assert near == [400.135e6, 401.135e6, 402.135e6, 403.135e6]
    assert 0.0 in products and 1e6 in products


@pytest.mark.parametrize("iip3_dbm", [-20.0, -10.0, 5.0])
def test_intercept_of_a_cubic(iip3_dbm):
    levels = np.arange(-70.0, -29.0, 5.0) + iip3_dbm + 10
    fundamental, im3 = cubic_levels(5.0, iip3_dbm, levels)
    found = twotone.intercept(levels, fundamental, im3)
    # compression in the fitted region puts the intercept about 0.1 dB low
    assert found.iip3_dbm == pytest.approx(iip3_dbm, abs=0.15)
    assert found.gain_db == pytest.approx(20 * math.log10(5.0), abs=0.05)
    assert found.oip3_dbm == pytest.approx(iip3_dbm + 20 * math.log10(5.0), abs=0.1)
    assert found.fundamental_slope == pytest.approx(1.0, abs=0.01)
    assert found.im3_slope == pytest.approx(3.0, abs=0.01)
    assert found.iip3_free_dbm == pytest.approx(iip3_dbm, abs=0.1)


def test_intercept_stops_at_compression():
    levels = np.arange(-50.0, 1.0, 5.0)
    fundamental, im3 = cubic_levels(5.0, -10.0, levels)
    found = twotone.intercept(levels, fundamental, im3)
    assert list(levels[found.used]) == [-50.0, -45.0, -40.0, -35.0]
    loose = twotone.intercept(levels, fundamental, im3, min_rejection_db=10.0)
    assert list(levels[loose.used]) == [-50.0, -45.0, -40.0, -35.0, -30.0]


def test_intercept_reports_a_wrong_slope():
    levels = np.arange(-60.0, -34.0, 5.0)
    fundamental = levels + 14.0
    im3 = 2 * levels - 40.0
    found = twotone.intercept(levels, fundamental, im3)
    assert found.im3_slope == pytest.approx(2.0)


def test_short_window_and_bad_samples_fail():
    time = uneven_time()
    signal = np.cos(2 * np.pi * LOWER * time)
    products = twotone.mixing_products(LOWER, UPPER)
    with pytest.raises(ValueError, match="cannot separate"):
        twotone.tone_phasors(time, signal, products, 0.3e-6, 0.8e-6)
    with pytest.raises(ValueError, match="does not cover"):
        twotone.tone_phasors(time[time < 1e-6], signal[time < 1e-6], products, *WINDOW)
    spoiled = signal.copy()
    spoiled[100] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        twotone.tone_phasors(time, spoiled, products, *WINDOW)
    with pytest.raises(ValueError, match="does not increase"):
        twotone.tone_phasors(time[::-1], signal, products, *WINDOW)


def test_too_few_small_signal_levels_fail():
    levels = np.array([-20.0, -15.0, -10.0, -5.0])
    fundamental, im3 = cubic_levels(5.0, -10.0, levels)
    with pytest.raises(ValueError, match="small-signal"):
        twotone.intercept(levels, fundamental, im3)
    with pytest.raises(ValueError, match="rise"):
        twotone.intercept([-40, -45, -50], [-26, -31, -36], [-90, -105, -120])


def run_post(folder):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    return subprocess.run([sys.executable, str(POST), str(folder)], capture_output=True,
                          text=True, env=env)


@pytest.fixture(scope="module")
def cubic_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("iip3_cubic")
    shutil.copy(CASES / "iip3_cubic.sp", folder)
    run = subprocess.run(["ngspice", "-b", "iip3_cubic.sp"], cwd=folder, capture_output=True,
                         text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert run.returncode == 0, run.stdout + run.stderr
    assert len(list(folder.glob("iip3_*.raw"))) == 5
    return folder


def test_post_finds_the_set_intercept(cubic_run):
    done = run_post(cubic_run)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["iip3_dbm"]) == pytest.approx(-10.0, abs=0.1)
    assert float(figures["gain_db"]) == pytest.approx(20 * math.log10(5.0), abs=0.05)
    assert float(figures["im3_slope"]) == pytest.approx(3.0, abs=0.02)
    assert float(figures["fundamental_slope"]) == pytest.approx(1.0, abs=0.01)
    assert float(figures["levels"]) == 5


def test_post_fails_on_missing_or_garbled_files(cubic_run, tmp_path):
    assert run_post(tmp_path).returncode != 0
    for path in cubic_run.glob("iip3_*.raw"):
        shutil.copy(path, tmp_path)
    garbled = tmp_path / "iip3_-40.raw"
    garbled.write_bytes(garbled.read_bytes()[:5000])
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "iip3_-40.raw" in done.stderr
