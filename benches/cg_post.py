"""Conversion gain from the cg bench records."""

import os
import sys
from pathlib import Path

from spectrum import MeasurementError, gain_db, read_record, tone_amplitude

IF_HZ = 100e6
SETTLE_S = 5e-9
IF_PERIODS = 2


def conversion_gain_db(record_path, rf_hz):
    record = read_record(record_path)
    for name in ("time", "vif", "voc"):
        if name not in record:
            raise MeasurementError(f"{record_path}: no column {name}")
    time = record["time"]
    output = tone_amplitude(time, record["vif"], IF_HZ, SETTLE_S, IF_HZ, IF_PERIODS)
    source = tone_amplitude(time, record["voc"], rf_hz, SETTLE_S, IF_HZ, IF_PERIODS)
    return gain_db(output, source)


def print_figures(gains):
    """The 10 GHz gain and every other band's difference from it, from gains in dB by GHz."""
    if 10 not in gains:
        raise MeasurementError("the 10 GHz run is missing")
    print(f"cg_10g_db = {gains[10]:.4f}")
    for ghz, gain in gains.items():
        if ghz != 10:
            print(f"cg_{ghz}g_delta_db = {gain - gains[10]:.4f}")


def main(folder, bands=(6, 10, 18)):
    print_figures({ghz: conversion_gain_db(Path(folder) / f"cg_{ghz}", ghz * 1e9) for ghz in bands})


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."), tuple(int(ghz) for ghz in sys.argv[1:]) or (6, 10, 18))
    except MeasurementError as error:
        sys.exit(f"cg: {error}")
