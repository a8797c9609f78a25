# ---------------------------------------------------------------------------
# test_corners.py -- worst corner, with values given in both orders
# ---------------------------------------------------------------------------

import pytest

from llacap_measure import MeasureError, worst


@pytest.mark.parametrize("values", [
    {"tt": 1.1, "slow": 1.4, "fast": 0.9},
    {"fast": 0.9, "slow": 1.4, "tt": 1.1},
])
def test_maximum_row_takes_largest(values):
    assert worst(values, maximum=5) == ("slow", 1.4)


@pytest.mark.parametrize("values", [
    {"tt": 62.0, "slow": 58.0, "fast": 70.0},
    {"fast": 70.0, "slow": 58.0, "tt": 62.0},
])
def test_minimum_row_takes_smallest(values):
    assert worst(values, minimum=55) == ("slow", 58.0)


@pytest.mark.parametrize("values", [
    {"tt": 180.0, "slow": 199.0, "fast": 163.0},
    {"fast": 163.0, "slow": 199.0, "tt": 180.0},
])
def test_two_sided_row_takes_least_margin(values):
    assert worst(values, minimum=158.4, maximum=201.6) == ("slow", 199.0)


def test_no_values_fail():
    with pytest.raises(MeasureError):
        worst({}, maximum=1)
