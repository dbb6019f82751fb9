import numpy as np
import pytest

from skirl import band

FREQUENCIES = np.array([2.38e9, 2.40e9, 2.42e9, 2.44e9, 2.46e9, 2.48e9, 2.50e9])
VALUES = np.array([-3.0, -9.0, -12.5, -8.2, -15.0, -10.0, -1.0])


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)], ids=["ascending", "descending"])
@pytest.mark.parametrize("kind, expected", [("max", (-8.2, 2.44e9)), ("min", (-15.0, 2.46e9))])
def test_worst_in_either_order(order, kind, expected):
    value, frequency = band.worst(FREQUENCIES[order], VALUES[order], 2.40e9, 2.48e9, kind)
    assert (value, frequency) == expected


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)], ids=["ascending", "descending"])
def test_band_edges_are_inside(order):
    values = np.array([0.0, 5.0, 1.0, 2.0, 1.0, 7.0, 9.0])
    assert band.worst(FREQUENCIES[order], values[order], 2.40e9, 2.48e9, "max") == (7.0, 2.48e9)
    assert band.worst(FREQUENCIES[order], -values[order], 2.40e9, 2.48e9, "min") == (-7.0, 2.48e9)
    assert band.worst(FREQUENCIES[order], values[order], 2.40e9, 2.46e9, "max") == (5.0, 2.40e9)


# the tolerance is 1e-9 of the edge, 2.4 Hz below 2.40 GHz and 2.48 Hz above 2.48 GHz
@pytest.mark.parametrize("edge, counted", [
    (2480000001.0, True), (2480000002.0, True), (2480000003.0, False), (2480001000.0, False),
    (2399999999.0, True), (2399999998.0, True), (2399999997.0, False), (2399999000.0, False),
])
def test_edge_point_a_hair_outside(edge, counted):
    frequencies = np.array([2.3e9, edge, 2.44e9, 2.6e9])
    values = [9.0, 5.0, 2.0, 9.0]
    expected = (5.0, edge) if counted else (2.0, 2.44e9)
    assert band.worst(frequencies, values, 2.40e9, 2.48e9, "max") == expected
    assert band.worst(frequencies, [-value for value in values], 2.40e9, 2.48e9, "min") == (-expected[0], expected[1])


def test_single_point_band():
    assert band.worst(FREQUENCIES, VALUES, 2.44e9, 2.44e9, "min") == (-8.2, 2.44e9)


@pytest.mark.parametrize("low, high", [(2.41e9, 2.415e9), (3e9, 4e9), (1e9, 2e9)])
def test_empty_band(low, high):
    with pytest.raises(ValueError, match="no point"):
        band.worst(FREQUENCIES, VALUES, low, high, "max")


def test_reversed_band():
    with pytest.raises(ValueError, match="empty"):
        band.worst(FREQUENCIES, VALUES, 2.48e9, 2.40e9, "max")


@pytest.mark.parametrize("kind", ["max", "min"])
def test_nan_in_band(kind):
    values = VALUES.copy()
    values[3] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        band.worst(FREQUENCIES, values, 2.40e9, 2.48e9, kind)


def test_nan_outside_band_is_ignored():
    values = VALUES.copy()
    values[0] = np.nan
    assert band.worst(FREQUENCIES, values, 2.40e9, 2.48e9, "max") == (-8.2, 2.44e9)


def test_bad_arguments():
    with pytest.raises(ValueError, match="kind"):
        band.worst(FREQUENCIES, VALUES, 2.40e9, 2.48e9, "worst")
    with pytest.raises(ValueError, match="equal length"):
        band.worst(FREQUENCIES, VALUES[:-1], 2.40e9, 2.48e9, "max")
