"""Parameters of the real-number model from block records."""

import math

import numpy as np

from spectrum import MeasurementError


def odd_law_fit(amplitudes, fundamentals):
    """Coefficients g1, g3, g5 of i = g1 v + g3 v^3 + g5 v^5 from a drive sweep.

    A tone of amplitude A through that law gives a fundamental of
    g1 A + 3/4 g3 A^3 + 5/8 g5 A^5, which is linear in the coefficients, so
    they come from least squares on the relative error of each drive.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    fundamentals = np.asarray(fundamentals, dtype=float)
    if amplitudes.shape != fundamentals.shape or amplitudes.ndim != 1 or len(amplitudes) < 4:
        raise MeasurementError("need four or more drive levels, each with a fundamental")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(fundamentals))):
        raise MeasurementError("drive sweep holds a non-finite value")
    if np.any(amplitudes <= 0) or np.any(fundamentals <= 0):
        raise MeasurementError("drive sweep holds a level or a fundamental that is not positive")
    if len(set(np.round(amplitudes, 12))) != len(amplitudes):
        raise MeasurementError("repeated drive level")
    basis = np.column_stack([amplitudes, 0.75 * amplitudes ** 3, 0.625 * amplitudes ** 5])
    weights = 1 / fundamentals
    coefficients, _, rank, _ = np.linalg.lstsq(basis * weights[:, None], fundamentals * weights, rcond=None)
    if rank < 3:
        raise MeasurementError("drive sweep does not fix three coefficients")
    g1, g3, g5 = (float(value) for value in coefficients)
    if not g1 > 0:
        raise MeasurementError(f"small-signal transconductance {g1:.4g} A/V is not positive")
    return g1, g3, g5


def law_peak(g1, g3, g5, ceiling=1.0e3):
    """Smallest positive input where the law's slope g1 + 3 g3 v^2 + 5 g5 v^4 falls to zero."""
    roots = np.roots([5 * g5, 3 * g3, g1]) if g5 != 0 else ([-g1 / (3 * g3)] if g3 != 0 else [])
    squares = [root.real for root in np.atleast_1d(roots) if abs(complex(root).imag) < 1e-12 and root.real > 0]
    return min([math.sqrt(square) for square in squares] + [ceiling])


def core_law_fit(currents, if_amplitudes):
    """Small-signal transimpedance z1 and the law's c3, c5 from a drive sweep of the core.

    The law i + c3 i^3 + c5 i^5 acts on the emitter current before the quad, so
    an emitter tone of amplitude I gives an IF fundamental of
    z1 (I + 3/4 c3 I^3 + 5/8 c5 I^5), the odd law of the drive sweep divided by z1.
    """
    z1, z3, z5 = odd_law_fit(currents, if_amplitudes)
    return z1, z3 / z1, z5 / z1


def state_gains(full, states):
    """Each gain state's LNA current as an amplitude ratio to the full-gain current at the same drive."""
    if not (math.isfinite(full) and full > 0):
        raise MeasurementError(f"full-gain current {full} is not positive")
    ratios = {}
    for state, current in states.items():
        if not (math.isfinite(current) and current > 0):
            raise MeasurementError(f"gain state {state}: current {current} is not positive")
        ratios[state] = current / full
    return ratios


def if_pole_fit(frequencies, impedances, highest=500e6):
    """Low-frequency transimpedance r0 and pole of z = r0 / (1 + j f / pole).

    1/z = 1/r0 + j f / (r0 pole), so the real part gives r0 and the slope of
    the imaginary part gives the pole, from the points up to highest.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    impedances = np.asarray(impedances, dtype=complex)
    if frequencies.shape != impedances.shape or frequencies.ndim != 1:
        raise MeasurementError("if response: frequencies and impedances differ in length")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(impedances))):
        raise MeasurementError("if response holds a non-finite value")
    used = (frequencies > 0) & (frequencies <= highest)
    if used.sum() < 3:
        raise MeasurementError(f"if response has fewer than three points up to {highest:.3g} Hz")
    admittance = 1 / impedances[used]
    conductance = float(np.mean(admittance.real))
    slope = float(np.sum(frequencies[used] * admittance.imag) / np.sum(frequencies[used] ** 2))
    if not (conductance > 0 and slope > 0):
        raise MeasurementError("if response is not a low-pass transimpedance")
    return 1 / conductance, conductance / slope


def sampled_sign_conversion(samples_per_period):
    """IF amplitude per RF amplitude for a switching sign sampled at n points a period.

    It tends to 2/pi as n grows.
    """
    if samples_per_period < 4 or samples_per_period % 2:
        raise MeasurementError("the lo needs an even number of four or more samples a period")
    phase = 2 * math.pi * (np.arange(samples_per_period) + 0.5) / samples_per_period
    sign = np.where(np.cos(phase) >= 0, 1.0, -1.0)
    return float(abs(np.sum(sign * np.exp(-2j * math.pi * np.arange(samples_per_period) / samples_per_period)))
                 / samples_per_period)


def mixer_alpha(transimpedance, r0, pole, if_hz, samples_per_period):
    """Current transfer of the switching core from its conversion transimpedance at the IF."""
    if not (transimpedance > 0 and r0 > 0 and pole > 0):
        raise MeasurementError("conversion transimpedance and if response must be positive")
    load = r0 / math.sqrt(1 + (if_hz / pole) ** 2)
    return transimpedance / (sampled_sign_conversion(samples_per_period) * load)


def model_gain(g1, alpha, r0, pole, if_hz, samples_per_period):
    """Small-signal conversion gain of the model, IF volts per RF volt at the pins."""
    load = r0 / math.sqrt(1 + (if_hz / pole) ** 2)
    return g1 * alpha * sampled_sign_conversion(samples_per_period) * load
