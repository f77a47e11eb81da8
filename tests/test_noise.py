import math

import pytest

from meas import noise

K = 1.380649e-23


def test_source_alone_is_0_db():
    assert noise.nf_db_from_inoise(math.sqrt(4 * K * 290 * 50)) == pytest.approx(0, abs=1e-9)


def test_doubled_noise_power_is_3_db():
    density = math.sqrt(2 * 4 * K * 290 * 50)
    assert noise.nf_db_from_inoise(density) == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_reference_resistance_and_temperature():
    density = math.sqrt(4 * K * 300 * 75)
    assert noise.nf_db_from_inoise(density, resistance=75, t0=300) == pytest.approx(0, abs=1e-9)
    assert noise.nf_db_from_inoise(density) == pytest.approx(10 * math.log10(300 * 75 / 290 / 50))


def test_refuses_zero_and_nan():
    with pytest.raises(ValueError):
        noise.nf_db_from_inoise(0.0)
    with pytest.raises(ValueError):
        noise.nf_db_from_inoise(float("nan"))


def test_friis_order_matters():
    assert noise.friis([(10, 2)]) == pytest.approx(2)
    assert noise.friis([(10, 2), (100, 5)]) == pytest.approx(2 + 4 / 10)
    assert noise.friis([(100, 5), (10, 2)]) == pytest.approx(5 + 1 / 100)


def test_friis_passive_pads_add_loss():
    first, second = 10 ** (-3 / 10), 10 ** (-6 / 10)
    factor = noise.friis([(first, 1 / first), (second, 1 / second)])
    assert 10 * math.log10(factor) == pytest.approx(9.0)


def test_friis_refuses_bad_stages():
    with pytest.raises(ValueError):
        noise.friis([])
    with pytest.raises(ValueError):
        noise.friis([(10, 0.5)])
    with pytest.raises(ValueError):
        noise.friis([(0, 2)])
