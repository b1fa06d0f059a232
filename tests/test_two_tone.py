import math

import numpy as np
import pytest

from records import uneven_time, write_record
from spectrum import MeasurementError, read_record
from two_tone_post import dbm, intercepts_dbm, main

SIDE = math.sqrt(8 * 100 * 1e-3 * 10 ** (-25 / 10)) / 2


def two_tone_record(path, lower_iip3, upper_iip3, gain_db=12.0, count=400000):
    """Whole-circuit-like record: two -25 dBm tones in, their if tones and products out."""
    time = uneven_time(stop=105e-9, count=count)
    voc = sum(2 * SIDE * np.sin(2 * math.pi * frequency * time) for frequency in (10e9, 10.01e9))
    tone = SIDE * 10 ** (gain_db / 20)
    # a product lies 2 (iip3 - pin) dB under its tone
    products = [tone * 10 ** (-(iip3 + 25) / 10) for iip3 in (lower_iip3, upper_iip3)]
    vif = (tone * np.cos(2 * math.pi * 100e6 * time) + tone * np.cos(2 * math.pi * 110e6 * time + 0.3)
           + products[0] * np.cos(2 * math.pi * 90e6 * time + 1.1) + products[1] * np.cos(2 * math.pi * 120e6 * time)
           + 0.3 * np.cos(2 * math.pi * 19.9e9 * time))
    write_record(path, {"time": time, "vif": vif, "voc": voc})


def test_input_power_of_a_tone():
    assert dbm(math.sqrt(2 * 100 * 1e-3)) == pytest.approx(0.0)
    assert dbm(SIDE) == pytest.approx(-25.0)


@pytest.mark.parametrize("lower, upper", [(-2.5, 0.5), (1.0, -3.0)])
def test_intercepts_of_a_known_record(tmp_path, lower, upper):
    two_tone_record(tmp_path / "two_tone", lower, upper)
    found_lower, found_upper, inputs = intercepts_dbm(read_record(tmp_path / "two_tone"))
    assert inputs == pytest.approx([-25.0, -25.0], abs=0.01)
    assert found_lower == pytest.approx(lower, abs=0.02)
    assert found_upper == pytest.approx(upper, abs=0.02)


@pytest.mark.parametrize("lower, upper", [(-2.5, 0.5), (1.0, -3.0)])
def test_worst_intercept_is_printed(tmp_path, capsys, lower, upper):
    two_tone_record(tmp_path / "two_tone", lower, upper)
    main(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["iip3_dbm"]) == pytest.approx(min(lower, upper), abs=0.02)
    assert float(printed["tone1_dbm"]) == pytest.approx(-25.0, abs=0.01)


def test_missing_short_or_silent_records_fail(tmp_path):
    with pytest.raises(MeasurementError):
        main(tmp_path)
    time = uneven_time(stop=60e-9, count=60000)
    write_record(tmp_path / "two_tone", {"time": time, "vif": np.cos(2 * math.pi * 100e6 * time),
                                         "voc": np.sin(2 * math.pi * 10e9 * time)})
    with pytest.raises(MeasurementError):
        main(tmp_path)
    time = uneven_time(stop=105e-9, count=100000)
    write_record(tmp_path / "two_tone", {"time": time, "vif": np.cos(2 * math.pi * 100e6 * time),
                                         "voc": np.sin(2 * math.pi * 10e9 * time) + np.sin(2 * math.pi * 10.01e9 * time)})
    with pytest.raises(MeasurementError):
        main(tmp_path)
    write_record(tmp_path / "two_tone", {"time": time, "vif": np.cos(2 * math.pi * 100e6 * time)})
    with pytest.raises(MeasurementError):
        main(tmp_path)


def test_garbled_record_fails(tmp_path):
    two_tone_record(tmp_path / "two_tone", -2.5, 0.5, count=20000)
    path = tmp_path / "two_tone"
    path.write_text(path.read_text().replace("e-", "x-", 7))
    with pytest.raises(MeasurementError):
        main(tmp_path)
