import math

import pytest

from p1db import input_p1db_dbm
from spectrum import MeasurementError

POWERS = [-30, -20, -16, -12]


def test_interpolates_the_one_db_point():
    assert input_p1db_dbm(POWERS, [10, 10, 9.5, 8.5]) == pytest.approx((-14.0, True))
    assert input_p1db_dbm(POWERS, [10, 10, 9, 8]) == pytest.approx((-16.0, True))


def test_order_of_points_does_not_matter():
    assert input_p1db_dbm(POWERS[::-1], [8.5, 9.5, 10, 10]) == pytest.approx((-14.0, True))


def test_expansion_before_compression():
    power, reached = input_p1db_dbm(POWERS, [10, 10.5, 9.8, 8.5])
    assert reached
    assert power == pytest.approx(-16 + 0.8 / 1.3 * 4)


def test_no_compression_gives_a_lower_bound():
    assert input_p1db_dbm(POWERS, [10, 10, 10, 9.5]) == (-12, False)
    assert input_p1db_dbm(POWERS, [10, 11, 12, 13]) == (-12, False)


@pytest.mark.parametrize("powers, gains", [
    ([-30, -20], [10, 9]),
    (POWERS, [10, 10, math.nan, 8]),
    ([-30, -20, -20, -12], [10, 10, 9, 8]),
    (POWERS, [10, 10, 9]),
])
def test_bad_points_fail(powers, gains):
    with pytest.raises(MeasurementError):
        input_p1db_dbm(powers, gains)
