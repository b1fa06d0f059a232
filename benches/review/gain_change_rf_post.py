"""Conversion gain before and after a gain change, from one record with the gain bits in it."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from spectrum import MeasurementError, gain_db, read_record, tone_amplitude

IF_HZ = 100e6
RF_HZ = 10e9
SETTLE_S = 5e-9
IF_PERIODS = 2
BITS = ("g0", "g1", "g2", "g3")
# the window after the change starts at least this long after the last bit has switched
MIN_AFTER_S = 15e-9
LOGIC_HIGH_MIN_V = 0.5


def change_time(time, bits):
    """Latest time at which a gain bit crosses half its final level; every bit must rise from low to high once."""
    latest = None
    for name, wave in bits.items():
        final = wave[-1]
        if final < LOGIC_HIGH_MIN_V:
            raise MeasurementError(f"{name} ends at {final:.3f} V, not at a logic high")
        if abs(wave[0]) > 0.1 * final:
            raise MeasurementError(f"{name} starts at {wave[0]:.3f} V, not at a logic low")
        above = wave > final / 2
        rises = np.flatnonzero(np.diff(above.astype(int)) != 0)
        if len(rises) != 1:
            raise MeasurementError(f"{name} crosses half its level {len(rises)} times, not once")
        index = rises[0]
        crossing = time[index] + (final / 2 - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])
        latest = crossing if latest is None else max(latest, crossing)
    return latest


def gains(record):
    """Change time and the gains before it, after it and in each whole IF period after it, in dB."""
    for name in ("time", "vif", "voc") + BITS:
        if name not in record:
            raise MeasurementError(f"no column {name}")
    time = record["time"]
    change = change_time(time, {name: record[name] for name in BITS})
    period = 1 / IF_HZ

    def gain(start, count):
        output = tone_amplitude(time, record["vif"], IF_HZ, start, IF_HZ, count)
        source = tone_amplitude(time, record["voc"], RF_HZ, start, IF_HZ, count)
        return gain_db(output, source)

    if SETTLE_S + IF_PERIODS * period > change:
        raise MeasurementError(f"the change at {change * 1e9:.2f} ns falls inside the window before it")
    after_start = time[-1] - IF_PERIODS * period
    if after_start < change + MIN_AFTER_S:
        raise MeasurementError(f"the window after the change starts {(after_start - change) * 1e9:.2f} ns after it")
    periods = []
    start = time[-1] - period
    while start >= change:
        periods.insert(0, gain(start, 1))
        start -= period
    return {
        "change": change,
        "before": gain(SETTLE_S, IF_PERIODS),
        "after": gain(after_start, IF_PERIODS),
        "periods": periods,
    }


def print_figures(result):
    print(f"change_ns = {result['change'] * 1e9:.3f}")
    print(f"cg_before_db = {result['before']:.4f}")
    print(f"cg_after_db = {result['after']:.4f}")
    print(f"cg_change_db = {result['after'] - result['before']:.4f}")
    for number, value in enumerate(result["periods"], start=1):
        print(f"cg_after_period{number}_db = {value:.4f}")


def main(folder):
    path = Path(folder) / "gain_change_rf"
    try:
        print_figures(gains(read_record(path)))
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasurementError as error:
        sys.exit(f"gain_change_rf: {error}")
