import math

import numpy as np
import pytest

from model_records import (beat_margin_db, intercept_dbm, pin_amplitude, power_spectrum, read_if_record,
                           tone_amplitude, worst_intercept_dbm)
from records import write_record
from spectrum import MeasurementError

STEP = 1 / 9.9e9


def record_of(count, *tones, noise=0.0, seed=5):
    time = np.arange(count) * STEP
    value = sum(amplitude * np.cos(2 * math.pi * frequency * time + 0.3) for amplitude, frequency in tones)
    return value + np.random.default_rng(seed).normal(0, noise, count) if noise else value


def test_pin_amplitude():
    assert pin_amplitude(-30) == pytest.approx(math.sqrt(2 * 100 * 1e-6))
    assert pin_amplitude(-24) / pin_amplitude(-30) == pytest.approx(10 ** 0.3)


def test_tone_amplitude_on_the_grid():
    samples = record_of(990, (0.25, 100e6), (0.5, 110e6))
    assert tone_amplitude(samples, STEP, 100e6) == pytest.approx(0.25, rel=1e-9)
    assert tone_amplitude(samples, STEP, 110e6) == pytest.approx(0.5, rel=1e-9)
    with pytest.raises(MeasurementError):
        tone_amplitude(samples, STEP, 105e6)


def expected_margin(amplitude, sigma, count):
    phase = 2 * math.pi * np.arange(count) / count
    window = 0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase) - 0.01168 * np.cos(3 * phase)
    bandwidth = count * np.sum(window ** 2) / np.sum(window) ** 2
    return 10 * math.log10((amplitude ** 2 / 2) / (2 * sigma ** 2 * bandwidth / count))


def test_beat_margin_of_a_known_record():
    count = 99000
    samples = record_of(count, (1.0, 100e6), (1e-3, 105e6), noise=2e-4)
    margin = beat_margin_db(samples, STEP, 105e6, 100e6)
    assert margin == pytest.approx(expected_margin(1e-3, 2e-4, count), abs=0.7)
    louder = record_of(count, (1.0, 100e6), (1e-3, 105e6), noise=4e-4)
    assert beat_margin_db(louder, STEP, 105e6, 100e6) == pytest.approx(margin - 6.02, abs=0.7)


def test_a_tone_reads_its_mean_square():
    samples = record_of(9900, (0.2, 100e6))
    assert power_spectrum(samples)[100] == pytest.approx(0.02, rel=1e-9)


def test_beat_margin_needs_a_floor():
    with pytest.raises(MeasurementError):
        beat_margin_db(record_of(99000, (1.0, 100e6), (1e-3, 105e6)), STEP, 105e6, 100e6)
    with pytest.raises(MeasurementError):
        beat_margin_db(record_of(990, (1.0, 100e6), (1e-3, 110e6), noise=1e-4), STEP, 110e6, 100e6)


def lines(intercept, levels):
    fundamental = [level + 10 for level in levels]
    product = [intercept + 10 + 3 * (level - intercept) for level in levels]
    return fundamental, product


def test_intercept_of_known_lines():
    levels = [-40.0, -30.0]
    fundamental, product = lines(-5.0, levels)
    intercept, slope_1, slope_3 = intercept_dbm(levels, fundamental, product)
    assert intercept == pytest.approx(-5.0)
    assert (slope_1, slope_3) == pytest.approx((1.0, 3.0))


def test_worst_intercept_in_both_orders():
    levels = [-40.0, -30.0]
    low, high = lines(-5.0, levels), lines(-9.0, levels)
    assert worst_intercept_dbm(levels, *low, *high)[0] == pytest.approx(-9.0)
    assert worst_intercept_dbm(levels, *high, *low)[0] == pytest.approx(-9.0)


@pytest.mark.parametrize("levels, fundamental, product", [
    ([-40.0], [-30.0], [-100.0]),
    ([-40.0, -40.0], [-30.0, -30.0], [-100.0, -100.0]),
    ([-40.0, -30.0], [-30.0, math.nan], [-100.0, -70.0]),
    ([-40.0, -30.0], [-30.0, -20.0], [-100.0, -90.0]),
])
def test_bad_two_tone_levels_fail(levels, fundamental, product):
    with pytest.raises(MeasurementError):
        intercept_dbm(levels, fundamental, product)


def test_model_record_is_read(tmp_path):
    path = tmp_path / "record"
    write_record(path, {"time": np.arange(1, 101) * STEP, "vif": record_of(100, (0.1, 990e6))})
    samples, step = read_if_record(path)
    assert step == pytest.approx(STEP)
    assert len(samples) == 100


def test_missing_garbled_or_uneven_model_records_fail(tmp_path):
    with pytest.raises(MeasurementError):
        read_if_record(tmp_path / "absent")
    garbled = tmp_path / "garbled"
    garbled.write_text("time vif\n1e-10 0.1\n2e-10 zero\n3e-10 0.2\n")
    with pytest.raises(MeasurementError):
        read_if_record(garbled)
    uneven = tmp_path / "uneven"
    time = np.arange(1, 101) * STEP
    time[50:] += STEP / 2
    write_record(uneven, {"time": time, "vif": np.zeros(100)})
    with pytest.raises(MeasurementError):
        read_if_record(uneven)
    wrong = tmp_path / "wrong"
    write_record(wrong, {"time": np.arange(1, 101) * STEP, "voltage": np.zeros(100)})
    with pytest.raises(MeasurementError):
        read_if_record(wrong)
