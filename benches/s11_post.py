"""Worst differential S11 over both steered states and the gain states, reduced with scikit-rf."""

import os
import sys
from pathlib import Path

import numpy as np
import skrf

from spectrum import MeasurementError, read_record

Z_REFERENCE = 100.0
STEERED = (1, -1)


def s11_db(frequency, voltage, current):
    """S11 in dB of the one-port whose pin voltage and current are given, against 100 ohm."""
    if np.any(np.abs(current) == 0):
        raise MeasurementError("zero input current")
    impedance = voltage / current
    network = skrf.Network.from_z(impedance.reshape(-1, 1, 1), frequency=skrf.Frequency.from_f(frequency, unit="Hz"),
                                  z0=Z_REFERENCE)
    return network.s_db[:, 0, 0]


def worst_s11_db(folder, gains):
    """Worst S11 of each gain state over both steered states, as a dict by gain state."""
    if not gains:
        raise MeasurementError("no gain state named")
    worst = {}
    for gain in gains:
        for state in STEERED:
            name = f"s11_gain{gain}_state{state}"
            record = read_record(Path(folder) / name)
            missing = [column for column in ("frequency", "v_re", "v_im", "i_re", "i_im") if column not in record]
            if missing:
                raise MeasurementError(f"{name}: no column {', '.join(missing)}")
            voltage = record["v_re"] + 1j * record["v_im"]
            current = record["i_re"] + 1j * record["i_im"]
            peak = float(np.max(s11_db(record["frequency"], voltage, current)))
            worst[gain] = peak if gain not in worst else max(worst[gain], peak)
    return worst


def main(folder, gains):
    worst = worst_s11_db(folder, gains)
    for gain, value in worst.items():
        print(f"s11_gain{gain}_db = {value:.4f}")
    print(f"s11_max_db = {max(worst.values()):.4f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."), [int(gain) for gain in sys.argv[1:]])
    except (MeasurementError, ValueError) as error:
        sys.exit(f"s11: {error}")
