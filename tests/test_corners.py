import pytest

from meas.corners import worst

FIGURES = {"tt": 19.2, "ss_hot": 16.4, "ss_cold": 18.1, "ff_cold": 21.7}


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_min_bound_takes_smallest(order):
    values = dict(list(FIGURES.items())[::order])
    assert worst(values, "min") == ("ss_hot", 16.4)


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_max_bound_takes_largest(order):
    values = dict(list(FIGURES.items())[::order])
    assert worst(values, "max") == ("ff_cold", 21.7)


@pytest.mark.parametrize("values, bound, expected", [
    ({"tt": 1.6, "ss_hot": 2.1}, "max", ("ss_hot", 2.1)),
    ({"ss_hot": 2.1, "tt": 1.6}, "max", ("ss_hot", 2.1)),
    ({"tt": -9.5, "ff_cold": -7.9}, "max", ("ff_cold", -7.9)),
    ({"ff_cold": -7.9, "tt": -9.5}, "min", ("tt", -9.5)),
])
def test_two_corners_either_order(values, bound, expected):
    assert worst(values, bound) == expected


def test_refuses_bad_input():
    with pytest.raises(ValueError):
        worst({}, "min")
    with pytest.raises(ValueError):
        worst({"tt": float("nan"), "ss_hot": 1.0}, "min")
    with pytest.raises(ValueError):
        worst({"tt": float("inf")}, "max")
    with pytest.raises(ValueError):
        worst({"tt": None}, "max")
    with pytest.raises(ValueError):
        worst({"tt": 1.0}, "lower")
