import math
from pathlib import Path

import pytest

from meas import detector

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def curve():
    return detector.load_curve(CASES / "detector_cal_small.spice")


def cold(dv):
    return 10 * math.sqrt(dv)


def hot(dv):
    return 10 * math.sqrt(2 * dv)


def test_load(curve):
    assert curve.temps == [-40, 85]
    assert curve.dv_mv[1] == [0.5, 2, 8]


@pytest.mark.parametrize("dv", [1.0, 2.0, 3.3, 16.0])
def test_log_log_at_a_table_temperature(curve, dv):
    assert detector.amplitude_mv(curve, dv, -40) == pytest.approx(cold(dv), rel=1e-9)


def test_linear_in_temperature(curve):
    expected = cold(2.0) + 0.5 * (hot(2.0) - cold(2.0))
    assert detector.amplitude_mv(curve, 2.0, 22.5) == pytest.approx(expected, rel=1e-9)
    expected = cold(2.0) + 0.2 * (hot(2.0) - cold(2.0))
    assert detector.amplitude_mv(curve, 2.0, -15.0) == pytest.approx(expected, rel=1e-9)


def test_temperature_is_clamped(curve):
    assert detector.amplitude_mv(curve, 2.0, 125) == pytest.approx(hot(2.0), rel=1e-9)
    assert detector.amplitude_mv(curve, 2.0, -55) == pytest.approx(cold(2.0), rel=1e-9)


def test_range_margin(curve):
    assert detector.amplitude_mv(curve, 17.0, -40) == pytest.approx(cold(17.0), rel=1e-9)
    assert detector.amplitude_mv(curve, 0.95, -40) == pytest.approx(cold(0.95), rel=1e-9)
    for dv, temp in [(18.0, -40), (0.85, -40), (10.0, 22.5), (0.0, 27), (-1.0, 27)]:
        with pytest.raises(ValueError):
            detector.amplitude_mv(curve, dv, temp)


def test_incident_amplitude_at_minus_35_dbm():
    assert detector.incident_amplitude_mv(-35.0) == pytest.approx(5.623, abs=5e-4)
    assert detector.s21_db_from_amplitude(5.6234) == pytest.approx(0.0, abs=1e-3)
    assert detector.s21_db_from_amplitude(56.234) == pytest.approx(20.0, abs=1e-3)
    assert detector.s21_db_from_amplitude(5.6234, available_dbm=-41.0) == pytest.approx(
        6.0, abs=1e-3)
    with pytest.raises(ValueError):
        detector.s21_db_from_amplitude(0.0)


@pytest.mark.parametrize("old, new", [
    ("detcal_count = 6", "detcal_count = 7"),
    ("detcal_amp_mv_05 = 20.00", "detcal_amp_mv_05 = 50.00"),
    ("detcal_dv_mv_02 = 4", "detcal_dv_mv_02 = 0"),
    ("detcal_dv_mv_03 = 16", "detcal_dv_mv_03 = 16x"),
])
def test_load_refuses_bad_files(tmp_path, old, new):
    text = (CASES / "detector_cal_small.spice").read_text()
    assert old in text
    path = tmp_path / "detector_cal.spice"
    path.write_text(text.replace(old, new))
    with pytest.raises(detector.DetectorCurveError):
        detector.load_curve(path)
