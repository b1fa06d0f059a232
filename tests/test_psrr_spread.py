import math

import pytest

import psrr_spread
from spectrum import MeasurementError

HEADER = "row,where,value,unit,netlist\n"


def write(path, rows):
    path.write_text(HEADER + "".join(f"{row},{where},{value},dB,schematic\n" for row, where, value in rows))
    return path


def test_equal_samples_lose_three_times():
    # 20 samples at 50 dB: the rms gain is the sample's, and three times it is 9.54 dB more
    assert psrr_spread.three_rms_db([50.0] * 20) == pytest.approx(50 - 20 * math.log10(3), abs=1e-9)


def test_one_bad_sample_sets_the_rms():
    # one of four samples at 40 dB, the rest far better: rms gain near 0.01 / 2
    assert psrr_spread.three_rms_db([40.0, 90.0, 90.0, 90.0]) == pytest.approx(40 + 20 * math.log10(2 / 3), abs=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_corners_kept_apart_in_either_order(tmp_path, order):
    rows = [("psrr", f"tt sample {n}", 60.0) for n in range(1, 4)]
    rows += [("psrr", f"fast_hot sample {n}", 45.0) for n in range(1, 4)]
    rows += [("cg_10g", "tt", 12.0)]
    corners = psrr_spread.rejections_by_corner(write(tmp_path / "values.csv", rows[::order]))
    assert sorted(corners) == ["fast_hot", "tt"]
    assert psrr_spread.three_rms_db(corners["fast_hot"]) < psrr_spread.three_rms_db(corners["tt"])


@pytest.mark.parametrize("rows", [
    [],
    [("psrr", "tt", 50.0)],
    [("psrr", "tt sample 1", "n/a")],
    [("psrr", "tt sample 1", 50.0), ("psrr", "tt sample 1", 51.0)],
])
def test_garbled_or_empty_run_fails(tmp_path, rows):
    with pytest.raises(MeasurementError):
        psrr_spread.rejections_by_corner(write(tmp_path / "values.csv", rows))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        psrr_spread.rejections_by_corner(tmp_path / "values.csv")


def test_single_sample_fails():
    with pytest.raises(MeasurementError):
        psrr_spread.three_rms_db([50.0])
