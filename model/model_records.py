"""Tones, beat margin and intercept from the model's IF records."""

import math

import numpy as np

from spectrum import MeasurementError, read_record

R_SOURCE = 100.0
# Blackman-Harris, four terms: sidelobes 92 dB down
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)


def pin_amplitude(dbm):
    """Pin voltage of a matched 100 ohm differential input at this available power."""
    return math.sqrt(2 * R_SOURCE * 1e-3 * 10 ** (dbm / 10))


def read_if_record(path):
    """Samples and their spacing from a model record (columns time and vif)."""
    record = read_record(path)
    if "time" not in record or "vif" not in record:
        raise MeasurementError(f"{path}: no columns time and vif")
    steps = np.diff(record["time"])
    step = float(np.mean(steps))
    if len(steps) < 16 or np.max(np.abs(steps - step)) > 1e-6 * step:
        raise MeasurementError(f"{path}: samples are not evenly spaced")
    return record["vif"], step


def bin_of(frequency, count, step):
    index = frequency * count * step
    if abs(index - round(index)) > 1e-6:
        raise MeasurementError(f"{frequency:.6e} Hz is not on the {1 / (count * step):.6e} Hz grid of the record")
    index = int(round(index))
    if not 0 < index < count // 2:
        raise MeasurementError(f"{frequency:.6e} Hz is outside the record's band")
    return index


def tone_amplitude(samples, step, frequency):
    """Peak amplitude of a tone on the record's grid, by one bin of a rectangular window."""
    spectrum = np.fft.rfft(samples)
    return 2 * abs(spectrum[bin_of(frequency, len(samples), step)]) / len(samples)


def power_spectrum(samples):
    """Bin powers, scaled so that a tone on a bin reads its mean square, A^2/2."""
    count = len(samples)
    phase = 2 * math.pi * np.arange(count) / count
    window = sum((-1) ** order * weight * np.cos(order * phase) for order, weight in enumerate(BLACKMAN_HARRIS))
    return 2 * np.abs(np.fft.rfft(samples * window)) ** 2 / np.sum(window) ** 2


def beat_margin_db(samples, step, beat_hz, tone_hz, band=(50e6, 150e6), guard_hz=1e6):
    """Power in the beat tone's bin over the mean power a bin of the noise floor, in dB.

    The floor is read over band, leaving out guard_hz on either side of both
    tones, so both see the same window and the same bin width.
    """
    count = len(samples)
    powers = power_spectrum(samples)
    beat = bin_of(beat_hz, count, step)
    tone = bin_of(tone_hz, count, step)
    resolution = 1 / (count * step)
    # at least twice the window's main lobe, four bins each side
    guard = max(int(math.ceil(guard_hz / resolution)), 8)
    bins = np.arange(int(math.ceil(band[0] / resolution)), int(band[1] / resolution) + 1)
    bins = bins[(np.abs(bins - beat) > guard) & (np.abs(bins - tone) > guard) & (bins < len(powers))]
    if len(bins) < 20:
        raise MeasurementError("fewer than 20 bins of noise floor")
    floor = float(np.mean(powers[bins]))
    if not floor > np.max(powers) * 1e-15:
        raise MeasurementError("the floor lies over 150 dB under the strongest tone, so the record holds no noise")
    return 10 * math.log10(powers[beat] / floor)


def intercept_dbm(input_dbm, fundamental_db, product_db):
    """Input intercept of the fundamental's and the third-order product's lines.

    The slopes are measured between the drives, not assumed, and returned so
    that a reader can see that the drives are small-signal (near 1 and 3).
    """
    if not (len(input_dbm) == len(fundamental_db) == len(product_db)) or len(input_dbm) < 2:
        raise MeasurementError("need two or more drives, each with a fundamental and a product")
    values = np.array([input_dbm, fundamental_db, product_db], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasurementError("two-tone levels hold a non-finite value")
    if len(set(input_dbm)) != len(input_dbm):
        raise MeasurementError("repeated drive level")
    slope_1, offset_1 = np.polyfit(values[0], values[1], 1)
    slope_3, offset_3 = np.polyfit(values[0], values[2], 1)
    if not slope_3 - slope_1 > 0.5:
        raise MeasurementError(f"product slope {slope_3:.2f} does not exceed the fundamental's {slope_1:.2f}")
    return float((offset_1 - offset_3) / (slope_3 - slope_1)), float(slope_1), float(slope_3)


def worst_intercept_dbm(input_dbm, lower_tone_db, lower_product_db, upper_tone_db, upper_product_db):
    """The lower intercept of the products below and above the tones, each against its nearer tone."""
    lower = intercept_dbm(input_dbm, lower_tone_db, lower_product_db)
    upper = intercept_dbm(input_dbm, upper_tone_db, upper_product_db)
    return min(lower, upper, key=lambda result: result[0])
