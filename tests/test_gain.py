import pytest

from gain import range_db
from spectrum import MeasurementError


@pytest.mark.parametrize("full, lowest, expected", [(12.0, -1.0, 13.0), (-1.0, 12.0, -13.0)])
def test_range_is_full_less_lowest(full, lowest, expected):
    assert range_db({0: full, 4: lowest}) == pytest.approx(expected)


@pytest.mark.parametrize("gains", [{0: 12.0}, {4: -1.0}, {}])
def test_missing_state_fails(gains):
    with pytest.raises(MeasurementError):
        range_db(gains)
