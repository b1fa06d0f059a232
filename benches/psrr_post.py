"""Worst supply rejection over frequency, both steered states and the gain states run."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from spectrum import MeasurementError, read_record

STEERED = (1, -1)


def worst_rejection_db(ripple_gains):
    """Smallest rejection in dB, from the largest supply-to-if gain of all records."""
    largest = max(float(np.max(gain)) for gain in ripple_gains)
    if not largest > 0:
        raise MeasurementError("no supply-to-if transfer at all, the bench is not connected")
    return -20 * math.log10(largest)


def rejection_db(folder, gain):
    """Worst rejection of the psrr deck's records of one gain state in folder."""
    ripples = []
    for state in STEERED:
        name = f"psrr_gain{gain}_state{state}"
        record = read_record(Path(folder) / name)
        if "ripple" not in record:
            raise MeasurementError(f"{name}: no column ripple")
        ripples.append(record["ripple"])
    return worst_rejection_db(ripples)


def main(folder, gains):
    if not gains:
        raise MeasurementError("no gain state named")
    worst = {gain: rejection_db(folder, gain) for gain in gains}
    for gain, value in worst.items():
        print(f"psrr_gain{gain}_db = {value:.4f}")
    print(f"psrr_min_db = {min(worst.values()):.4f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."), [int(gain) for gain in sys.argv[1:]])
    except (MeasurementError, ValueError) as error:
        sys.exit(f"psrr: {error}")
