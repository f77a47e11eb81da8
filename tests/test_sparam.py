import numpy as np
import pytest

from meas import sparam


def series_resistor_voltages(resistance, drive=1.0):
    # Series R between two 50 ohm ports: divider of 50 + R + 50, source on either side.
    total = 100.0 + resistance
    near = drive * (50.0 + resistance) / total
    far = drive * 50.0 / total
    return near, far, far, near


@pytest.mark.parametrize("resistance", [10.0, 50.0, 200.0])
def test_series_resistor(resistance):
    s = sparam.from_port_voltages(*series_resistor_voltages(resistance))
    assert s[0, 0] == pytest.approx(resistance / (resistance + 100.0), abs=1e-12)
    assert s[1, 0] == pytest.approx(100.0 / (resistance + 100.0), abs=1e-12)
    assert s[1, 1] == pytest.approx(s[0, 0])
    assert s[0, 1] == pytest.approx(s[1, 0])


def test_drive_amplitude_scales_out():
    s_unit = sparam.from_port_voltages(*series_resistor_voltages(30.0))
    s_double = sparam.from_port_voltages(*series_resistor_voltages(30.0, drive=2.0), drive=2.0)
    assert np.allclose(s_unit, s_double)


def test_mu_of_passive_and_active():
    matched_amplifier = np.array([[0.1, 0.01], [5.0, 0.2]])
    delta = 0.1 * 0.2 - 0.01 * 5.0
    expected = (1 - 0.01) / (abs(0.2 - delta * 0.1) + 0.05)
    assert sparam.mu(matched_amplifier) == pytest.approx(expected)
    unstable = np.array([[0.9, 0.5], [5.0, 0.9]])
    assert sparam.mu(unstable) < 1


def test_db_refuses_zero_and_nan():
    with pytest.raises(ValueError):
        sparam.db(0.0)
    with pytest.raises(ValueError):
        sparam.db(float("nan"))
    assert sparam.db(10.0) == pytest.approx(20.0)
