"""Conversion transimpedance of the mixer core from the core bench record."""

import os
import sys
from pathlib import Path

from cg_post import IF_HZ, IF_PERIODS, SETTLE_S
from spectrum import MeasurementError, read_record, tone_amplitude

RF_HZ = 10e9
LO_HZ = RF_HZ - IF_HZ


def core_figures(record_path):
    record = read_record(record_path)
    for name in ("time", "vif", "irf", "vlo"):
        if name not in record:
            raise MeasurementError(f"{record_path}: no column {name}")
    time = record["time"]
    output = tone_amplitude(time, record["vif"], IF_HZ, SETTLE_S, IF_HZ, IF_PERIODS)
    source = tone_amplitude(time, record["irf"], RF_HZ, SETTLE_S, IF_HZ, IF_PERIODS)
    lo = tone_amplitude(time, record["vlo"], LO_HZ, SETTLE_S, IF_HZ, IF_PERIODS)
    if not (output > 0 and source > 0):
        raise MeasurementError(f"{record_path}: no tone at the if or at the source")
    return output / source, lo / 2


def main(folder):
    transimpedance, lo_side = core_figures(Path(folder) / "core_record")
    print(f"zt_10g_ohm = {transimpedance:.3f}")
    print(f"lo_quad_side_v = {lo_side:.4f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasurementError as error:
        sys.exit(f"core: {error}")
