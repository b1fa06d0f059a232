"""Input 1 dB compression point at 10 GHz from five transients run side by side."""

import sys

from cg import Run, run_side_by_side
from spectrum import MeasurementError

RF_HZ = 10e9
# the -8 dBm drive reaches 1 dB of compression in every gain state, so the figure is not a bound
AMPLITUDES_DBM = (-30, -20, -16, -12, -8)
RUNS = tuple(Run(f"drive_{rf_dbm:+d}dbm", RF_HZ / 1e9, {"rf_dbm": rf_dbm}) for rf_dbm in AMPLITUDES_DBM)


def input_p1db_dbm(powers_dbm, gains_db):
    """Input power where the gain has fallen 1 dB below that of the weakest drive.

    Returns (power, reached). Where no drive compresses by 1 dB the strongest
    drive is returned with reached False, a lower bound of the true figure.
    """
    if len(powers_dbm) != len(gains_db) or len(powers_dbm) < 3:
        raise MeasurementError("need three or more drive levels, each with a gain")
    pairs = sorted(zip(powers_dbm, gains_db))
    for power, gain in pairs:
        if not (abs(power) < 1e3 and abs(gain) < 1e3):
            raise MeasurementError(f"implausible point {power} dBm, {gain} dB")
    if len({power for power, _ in pairs}) != len(pairs):
        raise MeasurementError("repeated drive level")
    reference = pairs[0][1]
    previous_power, previous_drop = pairs[0][0], 0.0
    for power, gain in pairs[1:]:
        drop = gain - reference
        if drop <= -1:
            share = (-1 - previous_drop) / (drop - previous_drop)
            return previous_power + share * (power - previous_power), True
        previous_power, previous_drop = power, drop
    return pairs[-1][0], False


def main():
    gains = list(run_side_by_side("ledrix p1db", RUNS).values())
    for rf_dbm, gain in zip(AMPLITUDES_DBM, gains):
        print(f"drive {rf_dbm} dBm, gain {gain:.3f} dB", file=sys.stderr)
    power, reached = input_p1db_dbm(list(AMPLITUDES_DBM), gains)
    if not reached:
        print(f"less than 1 dB compression at {power} dBm, so that drive is printed as a lower bound",
              file=sys.stderr)
    print(f"ip1db_dbm = {power:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"p1db: {error}")
