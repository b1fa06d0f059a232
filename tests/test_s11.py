import numpy as np
import pytest

import s11_post
from spectrum import MeasurementError

FREQUENCY = np.linspace(6e9, 18e9, 5)


def s11_of(impedance):
    impedance = np.full(FREQUENCY.shape, impedance, dtype=complex)
    return s11_post.s11_db(FREQUENCY, impedance * 0.01, np.full(FREQUENCY.shape, 0.01, dtype=complex))


def test_known_reflections():
    assert np.all(s11_of(100) < -100)
    assert s11_of(300) == pytest.approx(np.full(5, -6.0206), abs=1e-3)
    assert s11_of(100 / 3) == pytest.approx(np.full(5, -6.0206), abs=1e-3)
    assert s11_of(50 + 50j) == pytest.approx(np.full(5, 20 * np.log10(abs((-50 + 50j) / (150 + 50j)))), abs=1e-3)


def write_state(path, impedance):
    current = np.full(FREQUENCY.shape, 0.01 + 0.002j)
    voltage = impedance * current
    lines = [" frequency v_re v_im i_re i_im"]
    for row in zip(FREQUENCY, voltage.real, voltage.imag, current.real, current.imag):
        lines.append(" ".join(f"{value:.12e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("first, second", [(60.0, 200.0), (200.0, 60.0)])
def test_worst_state_is_taken_in_either_order(tmp_path, first, second):
    write_state(tmp_path / "s11_state1", first)
    write_state(tmp_path / "s11_state-1", second)
    worst = 20 * np.log10(abs((200 - 100) / (200 + 100)))
    assert s11_post.worst_s11_db(tmp_path) == pytest.approx(worst, abs=1e-3)


def test_missing_state_fails(tmp_path):
    write_state(tmp_path / "s11_state1", 60.0)
    with pytest.raises(MeasurementError):
        s11_post.worst_s11_db(tmp_path)


def test_missing_column_fails(tmp_path):
    write_state(tmp_path / "s11_state1", 60.0)
    (tmp_path / "s11_state-1").write_text(" frequency v_re\n 6e9 1\n 7e9 1\n")
    with pytest.raises(MeasurementError):
        s11_post.worst_s11_db(tmp_path)
