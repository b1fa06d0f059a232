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


def reflection_db(impedance):
    return 20 * np.log10(abs((impedance - 100) / (impedance + 100)))


@pytest.mark.parametrize("first, second", [(60.0, 200.0), (200.0, 60.0)])
def test_worst_steered_state_is_taken_in_either_order(tmp_path, first, second):
    write_state(tmp_path / "s11_gain0_state1", first)
    write_state(tmp_path / "s11_gain0_state-1", second)
    assert s11_post.worst_s11_db(tmp_path, [0])[0] == pytest.approx(reflection_db(200), abs=1e-3)


@pytest.mark.parametrize("full, lowest", [(90.0, 300.0), (300.0, 90.0)])
def test_each_gain_state_and_the_worst_of_all(tmp_path, capsys, full, lowest):
    for gain, impedance in ((0, full), (4, lowest)):
        write_state(tmp_path / f"s11_gain{gain}_state1", impedance)
        write_state(tmp_path / f"s11_gain{gain}_state-1", 100.0)
    s11_post.main(tmp_path, [0, 4])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["s11_gain0_db"]) == pytest.approx(reflection_db(full), abs=1e-3)
    assert float(printed["s11_gain4_db"]) == pytest.approx(reflection_db(lowest), abs=1e-3)
    assert float(printed["s11_max_db"]) == pytest.approx(reflection_db(300), abs=1e-3)


def test_missing_state_fails(tmp_path):
    write_state(tmp_path / "s11_gain0_state1", 60.0)
    with pytest.raises(MeasurementError):
        s11_post.worst_s11_db(tmp_path, [0])


def test_missing_gain_state_fails(tmp_path):
    write_state(tmp_path / "s11_gain0_state1", 60.0)
    write_state(tmp_path / "s11_gain0_state-1", 60.0)
    with pytest.raises(MeasurementError):
        s11_post.worst_s11_db(tmp_path, [0, 1])


def test_no_gain_state_fails(tmp_path):
    with pytest.raises(MeasurementError):
        s11_post.worst_s11_db(tmp_path, [])


def test_missing_column_fails(tmp_path):
    write_state(tmp_path / "s11_gain0_state1", 60.0)
    (tmp_path / "s11_gain0_state-1").write_text(" frequency v_re\n 6e9 1\n 7e9 1\n")
    with pytest.raises(MeasurementError):
        s11_post.worst_s11_db(tmp_path, [0])
