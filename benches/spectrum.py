"""Tone amplitudes from ngspice transient records."""

import math
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


def read_record(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: record missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasurementError(f"{path}: record too short")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite sample")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return {name: data[:, column] for column, name in enumerate(names)}


def read_values(path, names):
    """Every value of an ngspice print of scalars, one 'name = value' a line; names must be among them."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: record missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, separator, value = line.partition(" = ")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unreadable line") from None
        if not separator or not math.isfinite(values[name.strip()]):
            raise MeasurementError(f"{path}:{number}: unreadable line")
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"{path}: no " + ", ".join(missing))
    return values


def tone_amplitude(time, value, frequency, start, periods_of, count, points=8192):
    """Peak amplitude at frequency over count periods of periods_of, from start.

    The window must hold a whole number of periods of every tone that matters,
    so the record is resampled onto a uniform grid and one DFT bin is read.
    """
    if frequency <= 0 or periods_of <= 0 or count < 1:
        raise MeasurementError("frequencies and the period count must be positive")
    length = count / periods_of
    stop = start + length
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasurementError(f"record covers {time[0]:.3e} to {time[-1]:.3e} s, window is {start:.3e} to {stop:.3e} s")
    bin_index = frequency * length
    if abs(bin_index - round(bin_index)) > 1e-6:
        raise MeasurementError(f"{frequency:.6e} Hz is not on the {1 / length:.6e} Hz grid of the window")
    bin_index = int(round(bin_index))
    if bin_index >= points // 2:
        raise MeasurementError("tone above the resampled Nyquist frequency")
    grid = start + np.arange(points) * (length / points)
    samples = np.interp(grid, time, value)
    spectrum = np.fft.rfft(samples)
    return 2 * abs(spectrum[bin_index]) / points


def gain_db(output_amplitude, source_open_circuit_amplitude):
    """Gain referred to the matched input level, half the open-circuit source voltage."""
    if output_amplitude <= 0 or source_open_circuit_amplitude <= 0:
        raise MeasurementError("amplitudes must be positive")
    return 20 * math.log10(output_amplitude / (source_open_circuit_amplitude / 2))


def window_mean(time, value, start, stop):
    """Time average of value from start to stop, trapezoidal on the solver's own steps."""
    if not stop > start:
        raise MeasurementError("window must have positive length")
    if time[0] > start or time[-1] < stop:
        raise MeasurementError(f"record covers {time[0]:.3e} to {time[-1]:.3e} s, window is {start:.3e} to {stop:.3e} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (stop - start))
