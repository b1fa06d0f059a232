"""Worst supply rejection over frequency and both steered states."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from spectrum import MeasurementError, read_record

RECORDS = ("psrr_state1", "psrr_state-1")


def worst_rejection_db(ripple_gains):
    """Smallest rejection in dB, from the largest supply-to-if gain of all records."""
    largest = max(float(np.max(gain)) for gain in ripple_gains)
    if not largest > 0:
        raise MeasurementError("no supply-to-if transfer at all, the bench is not connected")
    return -20 * math.log10(largest)


def rejection_db(folder):
    """Worst rejection of the psrr deck's records in folder."""
    gains = []
    for name in RECORDS:
        record = read_record(Path(folder) / name)
        if "ripple" not in record:
            raise MeasurementError(f"{name}: no column ripple")
        gains.append(record["ripple"])
    return worst_rejection_db(gains)


def main(folder):
    print(f"psrr_min_db = {rejection_db(folder):.4f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasurementError as error:
        sys.exit(f"psrr: {error}")
