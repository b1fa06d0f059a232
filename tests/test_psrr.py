import numpy as np
import pytest

import psrr_post
from spectrum import MeasurementError


@pytest.mark.parametrize("gains", [
    [np.array([1e-3, 1e-2]), np.array([1e-4, 2e-3])],
    [np.array([1e-4, 2e-3]), np.array([1e-3, 1e-2])],
])
def test_worst_is_the_largest_transfer(gains):
    assert psrr_post.worst_rejection_db(gains) == pytest.approx(40.0)


def test_dead_bench_fails():
    with pytest.raises(MeasurementError):
        psrr_post.worst_rejection_db([np.zeros(3), np.zeros(3)])


def test_missing_record_fails(tmp_path):
    (tmp_path / "psrr_gain0_state1").write_text(" frequency ripple\n 1e6 1e-3\n 2e6 1e-3\n")
    with pytest.raises(MeasurementError):
        psrr_post.main(tmp_path, [0])


def test_missing_gain_state_fails(tmp_path):
    write_records(tmp_path, 0, 1e-3)
    with pytest.raises(MeasurementError):
        psrr_post.main(tmp_path, [0, 4])


def test_no_gain_state_fails(tmp_path):
    with pytest.raises(MeasurementError):
        psrr_post.main(tmp_path, [])


def write_records(folder, gain, peak):
    (folder / f"psrr_gain{gain}_state1").write_text(f" frequency ripple\n 1e6 {peak / 10}\n 2e6 {peak}\n")
    (folder / f"psrr_gain{gain}_state-1").write_text(f" frequency ripple\n 1e6 {peak / 100}\n 2e6 {peak / 10}\n")


@pytest.mark.parametrize("full, lowest", [(1e-2, 1e-3), (1e-3, 1e-2)])
def test_main_prints_each_gain_state_and_the_worst(tmp_path, capsys, full, lowest):
    write_records(tmp_path, 0, full)
    write_records(tmp_path, 4, lowest)
    psrr_post.main(tmp_path, [0, 4])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["psrr_gain0_db"]) == pytest.approx(-20 * np.log10(full))
    assert float(printed["psrr_gain4_db"]) == pytest.approx(-20 * np.log10(lowest))
    assert float(printed["psrr_min_db"]) == pytest.approx(40.0)
