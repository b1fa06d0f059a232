import math

import numpy as np
import pytest

import cg_post
from records import uneven_time, write_record
from spectrum import MeasurementError, gain_db, read_record, tone_amplitude, window_mean


def test_tone_amplitude_reads_each_tone():
    time = uneven_time()
    signal = (0.3 * np.cos(2 * math.pi * 100e6 * time + 0.4) + 0.05 * np.cos(2 * math.pi * 10e9 * time)
              + 0.02 * np.cos(2 * math.pi * 9.9e9 * time))
    assert tone_amplitude(time, signal, 100e6, 5e-9, 100e6, 2) == pytest.approx(0.3, rel=5e-3)
    assert tone_amplitude(time, signal, 10e9, 5e-9, 100e6, 2) == pytest.approx(0.05, rel=2e-2)


def test_gain_is_referred_to_half_the_open_circuit_voltage():
    assert gain_db(1.0, 0.5) == pytest.approx(12.0412, abs=1e-3)
    assert gain_db(0.5, 1.0) == pytest.approx(0.0, abs=1e-9)
    assert gain_db(0.1, 1.0) == pytest.approx(-13.9794, abs=1e-3)


def test_window_mean():
    time = uneven_time()
    assert window_mean(time, 2 + np.sin(2 * math.pi * 100e6 * time), 5e-9, 25e-9) == pytest.approx(2.0, abs=1e-4)
    assert window_mean(time, time, 5e-9, 25e-9) == pytest.approx(15e-9, rel=1e-6)


def test_window_outside_record_fails():
    time = uneven_time(stop=20e-9)
    with pytest.raises(MeasurementError):
        tone_amplitude(time, np.zeros_like(time), 100e6, 5e-9, 100e6, 2)
    with pytest.raises(MeasurementError):
        window_mean(time, time, 5e-9, 25e-9)


def test_off_grid_tone_fails():
    time = uneven_time()
    with pytest.raises(MeasurementError):
        tone_amplitude(time, np.zeros_like(time), 130e6, 5e-9, 100e6, 2)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_record(tmp_path / "absent")


@pytest.mark.parametrize("text", [
    " time vif\n 0 1\n 1e-9 nonsense\n 2e-9 1\n",
    " time vif\n 0 1\n 1e-9 1 7\n 2e-9 1\n",
    " time vif\n 0 1\n 0 1\n 2e-9 1\n",
    " time vif\n 0 1\n",
])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "record"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_record(path)


def test_cg_post_prints_gain_and_flatness(tmp_path, capsys):
    time = uneven_time()
    for ghz, gain in ((6, 8.0), (10, 10.0), (18, 12.5)):
        source = 0.0283
        output = source / 2 * 10 ** (gain / 20)
        rf = ghz * 1e9
        lo = rf - 100e6
        write_record(tmp_path / f"cg_{ghz}", {
            "time": time,
            "vif": output * np.cos(2 * math.pi * 100e6 * time) + 0.01 * np.cos(2 * math.pi * (rf + lo) * time),
            "voc": source * np.sin(2 * math.pi * rf * time),
        })
    cg_post.main(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["cg_10g_db"]) == pytest.approx(10.0, abs=0.05)
    assert float(printed["cg_6g_delta_db"]) == pytest.approx(-2.0, abs=0.05)
    assert float(printed["cg_18g_delta_db"]) == pytest.approx(2.5, abs=0.05)


def test_cg_post_fails_without_a_record(tmp_path):
    with pytest.raises(MeasurementError):
        cg_post.main(tmp_path)


def test_cg_post_reads_the_10_ghz_run_alone(tmp_path, capsys):
    time = uneven_time()
    source = 0.0283
    write_record(tmp_path / "cg_10", {
        "time": time,
        "vif": source / 2 * 10 ** (11.0 / 20) * np.cos(2 * math.pi * 100e6 * time),
        "voc": source * np.sin(2 * math.pi * 10e9 * time),
    })
    cg_post.main(tmp_path, (10,))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["cg_10g_db"]
    assert float(printed["cg_10g_db"]) == pytest.approx(11.0, abs=0.05)
    with pytest.raises(MeasurementError):
        cg_post.main(tmp_path, (6,))
