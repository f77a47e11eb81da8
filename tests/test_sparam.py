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


def test_mu_of_lossless_series_reactance():
    reactance = np.array([1.0, 30.0, 500.0])
    s11 = 1j * reactance / (1j * reactance + 100.0)
    s21 = 100.0 / (1j * reactance + 100.0)
    s = np.array([[s11, s21], [s21, s11]])
    assert np.allclose(sparam.mu(s), 1.0, atol=1e-12)


def test_mu_without_division_by_zero():
    reflecting = np.array([[1.0 + 0j, 0.0], [0.0, -1.0 + 0j]])
    unilateral_matched = np.array([[0.3 + 0j, 0.0], [4.0, 0.0]])
    with np.errstate(all="raise"):
        assert sparam.mu(reflecting) == 1.0
        assert sparam.mu(unilateral_matched) == np.inf
        stacked = np.stack([reflecting, unilateral_matched], axis=-1)
        assert list(sparam.mu(stacked)) == [1.0, np.inf]


def test_mu_of_unilateral_is_inverse_s22():
    s = np.array([[0.3, 0.0], [4.0, -0.25]])
    assert sparam.mu(s) == pytest.approx(4.0)


def series_resistor_sweep(resistance, frequency):
    s = sparam.from_port_voltages(*series_resistor_voltages(resistance))
    return np.repeat(np.asarray(s, dtype=complex)[:, :, None], len(frequency), axis=2)


def test_touchstone_round_trip(tmp_path):
    import skrf

    frequency = np.array([10e6, 401.635e6, 3e9])
    s = series_resistor_sweep(30.0, frequency)
    s[1, 0, 1] = 4.0 * np.exp(-1j)
    path = sparam.write_touchstone(tmp_path / "dut.s2p", frequency, s, ["corner tt"])
    network = skrf.Network(str(path))
    assert np.allclose(network.f, frequency)
    assert np.allclose(network.s[1, 1, 0], 4.0 * np.exp(-1j))
    assert np.allclose(network.s[0, 0, 0], 30.0 / 130.0)
    assert np.allclose(network.s[:, 0, 1], 100.0 / 130.0)
    assert "corner tt" in path.read_text()


def test_touchstone_refuses_bad_sweeps(tmp_path):
    frequency = np.array([10e6, 20e6])
    s = series_resistor_sweep(30.0, frequency)
    with pytest.raises(ValueError, match="shape"):
        sparam.write_touchstone(tmp_path / "a.s2p", frequency, s[:, :, :1])
    with pytest.raises(ValueError, match="rise"):
        sparam.write_touchstone(tmp_path / "b.s2p", frequency[::-1], s)
    spoiled = s.copy()
    spoiled[0, 0, 1] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        sparam.write_touchstone(tmp_path / "c.s2p", frequency, spoiled)
    assert not list(tmp_path.iterdir())


def test_merge_keeps_order_and_drops_repeats():
    wide = np.array([10e6, 100e6, 1e9])
    band = np.array([100e6, 150e6])
    s_wide = series_resistor_sweep(10.0, wide)
    s_band = series_resistor_sweep(20.0, band)
    frequency, s = sparam.merge_sweeps((wide, s_wide), (band, s_band))
    assert list(frequency) == [10e6, 100e6, 150e6, 1e9]
    assert s[0, 0, 2] == pytest.approx(20.0 / 120.0)
    assert s[0, 0, 3] == pytest.approx(10.0 / 110.0)
    with pytest.raises(ValueError, match="shape"):
        sparam.merge_sweeps((wide, s_band))
