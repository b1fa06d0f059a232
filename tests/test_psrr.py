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
    (tmp_path / "psrr_state1").write_text(" frequency ripple\n 1e6 1e-3\n 2e6 1e-3\n")
    with pytest.raises(MeasurementError):
        psrr_post.main(tmp_path)


def test_main_prints_the_worst(tmp_path, capsys):
    (tmp_path / "psrr_state1").write_text(" frequency ripple\n 1e6 1e-3\n 2e6 1e-2\n")
    (tmp_path / "psrr_state-1").write_text(" frequency ripple\n 1e6 1e-4\n 2e6 1e-3\n")
    psrr_post.main(tmp_path)
    assert capsys.readouterr().out.strip() == "psrr_min_db = 40.0000"
