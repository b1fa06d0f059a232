"""Gain range: the whole circuit at 10 GHz in the full-gain and lowest-gain states, side by side."""

import sys

from cg import Run, run_side_by_side
from spectrum import MeasurementError

FULL, LOWEST = 0, 4
RUNS = tuple(Run(f"gain{state}", 10, {"gain_state": state}) for state in (FULL, LOWEST))


def range_db(gains):
    """Full-gain less lowest-gain conversion gain, from gains in dB by gain state."""
    missing = [state for state in (FULL, LOWEST) if state not in gains]
    if missing:
        raise MeasurementError(f"no gain for state {', '.join(map(str, missing))}")
    return gains[FULL] - gains[LOWEST]


def main():
    by_name = run_side_by_side("ledrix gain range", RUNS)
    gains = {run.settings["gain_state"]: by_name[run.name] for run in RUNS}
    for state, gain in gains.items():
        print(f"cg_gain{state}_db = {gain:.4f}")
    print(f"range_db = {range_db(gains):.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"gain: {error}")
