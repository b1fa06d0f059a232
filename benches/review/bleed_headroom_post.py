"""Bleed line level and the sink's collector-emitter room above saturation.

The sink is taken as saturated where its output current has fallen 1 % below
the straight line through its output characteristic between 0.7 and 1.1 V of
collector-emitter voltage. The line follows the Early slope, so the slope
alone never reads as saturation.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from spectrum import MeasurementError, read_record, read_values

FIT_VCE_V = (0.7, 1.1)
DROP = 0.01


def saturation_vce(vce, current, fit=FIT_VCE_V, drop=DROP):
    """Collector-emitter voltage below which the current stays more than drop under the fitted line."""
    vce = np.asarray(vce, dtype=float)
    current = np.asarray(current, dtype=float)
    if vce.shape != current.shape or vce.size < 2:
        raise MeasurementError("the output characteristic needs a current for each vce")
    order = np.argsort(vce)
    vce, current = vce[order], current[order]
    if np.any(np.diff(vce) <= 0):
        raise MeasurementError("the output characteristic repeats a vce")
    inside = (vce >= fit[0]) & (vce <= fit[1])
    if np.count_nonzero(inside) < 3:
        raise MeasurementError(f"fewer than three points between {fit[0]} and {fit[1]} V")
    slope, offset = np.polyfit(vce[inside], current[inside], 1)
    if not offset + slope * fit[0] > 0:
        raise MeasurementError("the sink carries no current")
    shortfall = 1 - current / (offset + slope * vce)
    if np.any(shortfall[inside] > drop):
        raise MeasurementError("the sink is saturated inside the fit window")
    below = np.flatnonzero(shortfall > drop)
    if below.size == 0:
        raise MeasurementError("the sweep never saturates the sink")
    last = below[-1]
    x0, x1 = vce[last], vce[last + 1]
    y0, y1 = shortfall[last], shortfall[last + 1]
    return float(x0 + (y0 - drop) / (y0 - y1) * (x1 - x0))


def main(folder):
    folder = Path(folder)
    point = read_values(folder / "sink_op", ("bleed_line", "sink_vce"))
    sweep = read_record(folder / "sink_sweep")
    for name in ("vce", "ic"):
        if name not in sweep:
            raise MeasurementError(f"sink_sweep: no column {name}")
    saturation = saturation_vce(sweep["vce"], sweep["ic"])
    print(f"bleed_line_v = {point['bleed_line']:.4f}")
    print(f"sink_vce_v = {point['sink_vce']:.4f}")
    print(f"sink_vce_sat_v = {saturation:.4f}")
    print(f"sink_room_v = {point['sink_vce'] - saturation:.4f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasurementError as error:
        sys.exit(f"bleed_headroom: {error}")
