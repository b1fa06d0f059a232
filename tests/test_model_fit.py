import math

import numpy as np
import pytest

from model_fit import (core_law_fit, if_pole_fit, law_peak, mixer_alpha, model_gain, odd_law_fit,
                       sampled_sign_conversion, state_gains)
from spectrum import MeasurementError

AMPLITUDES = [0.014, 0.045, 0.07, 0.1, 0.14, 0.2, 0.28]


def fundamental(law, amplitude, points=4096):
    """Fundamental of the law's output for a sine of this amplitude, by DFT."""
    phase = 2 * math.pi * np.arange(points) / points
    return 2 * abs(np.fft.rfft(law(amplitude * np.sin(phase)))[1]) / points


@pytest.mark.parametrize("g1, g3, g5", [(0.03, -0.4, 0.5), (0.02, 0.15, -0.1), (0.05, -0.6, 1.5)])
def test_compression_law_is_recovered(g1, g3, g5):
    def law(v):
        return g1 * v + g3 * v ** 3 + g5 * v ** 5
    currents = [fundamental(law, amplitude) for amplitude in AMPLITUDES]
    assert odd_law_fit(AMPLITUDES, currents) == pytest.approx((g1, g3, g5), rel=1e-6)


def test_order_of_drives_does_not_matter():
    currents = [0.03 * a - 0.3 * a ** 3 for a in AMPLITUDES]
    forward = odd_law_fit(AMPLITUDES, currents)
    backward = odd_law_fit(AMPLITUDES[::-1], currents[::-1])
    assert forward == pytest.approx(backward, rel=1e-9)
    assert forward[1] == pytest.approx(-0.3 / 0.75, rel=1e-6)


@pytest.mark.parametrize("amplitudes, currents", [
    (AMPLITUDES[:3], [0.001, 0.002, 0.003]),
    (AMPLITUDES[:4], [0.001, math.nan, 0.003, 0.004]),
    (AMPLITUDES[:4], [0.001, 0.0, 0.003, 0.004]),
    ([0.01, 0.01, 0.02, 0.03], [0.001, 0.001, 0.002, 0.003]),
    (AMPLITUDES[:4], [0.001, 0.002, 0.003]),
    (AMPLITUDES[:4], [-0.001, -0.002, -0.003, -0.004]),
])
def test_bad_sweeps_fail(amplitudes, currents):
    with pytest.raises(MeasurementError):
        odd_law_fit(amplitudes, currents)


def test_law_peak():
    assert law_peak(1.0, -1 / 3, 0.0) == pytest.approx(1.0)
    assert law_peak(1.0, -2.0, 1.0) == pytest.approx(math.sqrt((6 - math.sqrt(16)) / 10))
    assert law_peak(1.0, 0.1, 0.0) == 1.0e3
    assert law_peak(1.0, 0.0, 0.0) == 1.0e3


def test_if_pole_is_recovered():
    frequencies = np.logspace(6, 9, 61)
    impedances = 220 / (1 + 1j * frequencies / 450e6)
    r0, pole = if_pole_fit(frequencies, impedances)
    assert r0 == pytest.approx(220, rel=1e-9)
    assert pole == pytest.approx(450e6, rel=1e-9)


@pytest.mark.parametrize("impedances", [
    220 / (1 - 1j * np.logspace(6, 9, 61) / 450e6),
    -220 / (1 + 1j * np.logspace(6, 9, 61) / 450e6),
    np.full(61, math.nan + 0j),
])
def test_bad_if_responses_fail(impedances):
    with pytest.raises(MeasurementError):
        if_pole_fit(np.logspace(6, 9, 61), impedances)


def test_if_response_needs_points_in_band():
    with pytest.raises(MeasurementError):
        if_pole_fit([1e9, 2e9, 3e9], [100, 90, 80])


def test_sampled_sign_tends_to_two_over_pi():
    assert sampled_sign_conversion(2000) == pytest.approx(2 / math.pi, rel=1e-5)
    assert sampled_sign_conversion(20) == pytest.approx(2 / math.pi, rel=0.005)
    assert sampled_sign_conversion(20) > 2 / math.pi
    with pytest.raises(MeasurementError):
        sampled_sign_conversion(2)


def test_alpha_gives_back_the_core_transimpedance():
    alpha = mixer_alpha(130.0, 220.0, 450e6, 100e6, 20)
    assert model_gain(0.03, alpha, 220.0, 450e6, 100e6, 20) == pytest.approx(0.03 * 130.0, rel=1e-12)
    assert alpha == pytest.approx(130.0 / (sampled_sign_conversion(20) * 220 / math.hypot(1, 100 / 450)))


CORE_CURRENTS = [0.4e-3, 1.4e-3, 2.3e-3, 3.2e-3, 4.1e-3, 5.0e-3]


def test_core_law_is_recovered():
    def law(i):
        return i - 1.5e4 * i ** 3 + 2e8 * i ** 5
    outputs = [130.0 * fundamental(law, current) for current in CORE_CURRENTS]
    transimpedance, c3, c5 = core_law_fit(CORE_CURRENTS, outputs)
    assert transimpedance == pytest.approx(130.0, rel=1e-6)
    assert c3 == pytest.approx(-1.5e4, rel=1e-6)
    assert c5 == pytest.approx(2e8, rel=1e-6)


def test_core_law_of_a_linear_core_is_flat():
    transimpedance, c3, c5 = core_law_fit(CORE_CURRENTS, [125.0 * current for current in CORE_CURRENTS])
    assert transimpedance == pytest.approx(125.0, rel=1e-9)
    assert abs(c3) * CORE_CURRENTS[-1] ** 2 < 1e-9
    assert abs(c5) * CORE_CURRENTS[-1] ** 4 < 1e-9


def test_bad_core_sweeps_fail():
    with pytest.raises(MeasurementError):
        core_law_fit(CORE_CURRENTS[:3], [0.05, 0.18, 0.28])
    with pytest.raises(MeasurementError):
        core_law_fit(CORE_CURRENTS, [0.05, 0.18, 0.28, math.nan, 0.5, 0.6])


def test_state_gains_against_full_gain():
    gains = state_gains(4e-4, {1: 2.8e-4, 2: 2e-4, 3: 1.4e-4, 4: 8.5e-5})
    assert gains == pytest.approx({1: 0.7, 2: 0.5, 3: 0.35, 4: 0.2125})
    assert state_gains(2e-4, {1: 4e-4}) == pytest.approx({1: 2.0})


@pytest.mark.parametrize("full, states", [
    (0.0, {1: 2e-4}),
    (math.nan, {1: 2e-4}),
    (4e-4, {1: 2e-4, 2: 0.0}),
    (4e-4, {1: 2e-4, 2: -1e-4}),
    (4e-4, {1: math.inf}),
])
def test_bad_state_currents_fail(full, states):
    with pytest.raises(MeasurementError):
        state_gains(full, states)
