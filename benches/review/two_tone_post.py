"""Input intercept from one two-tone record of the whole circuit."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from spectrum import MeasurementError, read_record, tone_amplitude

TONES_HZ = (10e9, 10.01e9)
LO_HZ = 9.9e9
SETTLE_S = 5e-9
GRID_HZ = 10e6
R_SOURCE = 100.0
# the if record carries the lo's harmonics to 40 GHz and beyond, so the resampled grid is fine
POINTS = 32768
# a tone or product further than 160 dB under the strongest is resampling leakage, not a reading
FLOOR = 1e-8


def dbm(amplitude):
    """Available power of a matched input whose pin voltage has this peak amplitude."""
    return 10 * math.log10(amplitude ** 2 / (2 * R_SOURCE) / 1e-3)


def intercepts_dbm(record):
    """Lower and upper products' input intercepts, each against its nearer tone, and each tone's input power."""
    for name in ("time", "vif", "voc"):
        if name not in record:
            raise MeasurementError(f"two-tone record: no column {name}")
    low, high = TONES_HZ
    spacing = high - low

    def amplitudes(column, frequencies):
        values = [tone_amplitude(record["time"], record[column], frequency, SETTLE_S, GRID_HZ, 1, POINTS)
                  for frequency in frequencies]
        for frequency, value in zip(frequencies, values):
            if not value > FLOOR * max(values):
                raise MeasurementError(f"two-tone record: no tone at {frequency:.6e} Hz in {column}")
        return values

    inputs = [dbm(value / 2) for value in amplitudes("voc", TONES_HZ)]
    tone_low, tone_high, product_low, product_high = amplitudes(
        "vif", [low - LO_HZ, high - LO_HZ, low - spacing - LO_HZ, high + spacing - LO_HZ])
    lower = inputs[0] + 10 * math.log10(tone_low / product_low)
    upper = inputs[1] + 10 * math.log10(tone_high / product_high)
    return lower, upper, inputs


def main(folder):
    lower, upper, inputs = intercepts_dbm(read_record(Path(folder) / "two_tone"))
    print(f"tone1_dbm = {inputs[0]:.3f}")
    print(f"tone2_dbm = {inputs[1]:.3f}")
    print(f"iip3_lower_dbm = {lower:.3f}")
    print(f"iip3_upper_dbm = {upper:.3f}")
    print(f"iip3_dbm = {min(lower, upper):.3f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasurementError as error:
        sys.exit(f"two_tone: {error}")
