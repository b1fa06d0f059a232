"""Datasheet curves from a finished signoff run, written to doc/plots/."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from cg_post import conversion_gain_db
from p1db import AMPLITUDES_DBM, RF_HZ
from s11_post import RECORDS as S11_RECORDS, s11_db
from spectrum import MeasurementError, read_record

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "ledrix" / "spec"
OUT = ROOT / "doc" / "plots"
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot", "fast_cold")
NOTE = "extracted core, other blocks schematic; signoff run in build/signoff/ledrix"


def figure(title):
    fig, axes = plt.subplots(figsize=(5, 3.2), dpi=90)
    axes.set_title(title, fontsize=9)
    axes.grid(True, alpha=0.4)
    fig.text(0.99, 0.01, NOTE, fontsize=6, ha="right", va="bottom", color="grey")
    return fig, axes


def finish(fig, axes, name, xlabel, ylabel, legend=True):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    if legend:
        axes.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(OUT / name)
    plt.close(fig)


def conversion_gain():
    fig, axes = figure("Conversion gain, -30 dBm RF, 0 dBm LO")
    for corner in CORNERS:
        gains = [conversion_gain_db(RUN / "cg" / corner / f"cg_{ghz}", ghz * 1e9) for ghz in (6, 10, 18)]
        axes.plot((6, 10, 18), gains, marker="o", label=corner)
    axes.axhline(8, color="red", linestyle="--", linewidth=1)
    finish(fig, axes, "cg.png", "RF frequency (GHz)", "gain (dB)")


def input_match():
    fig, axes = figure("Differential S11, worse steered state")
    for corner in CORNERS:
        curves = []
        for name in S11_RECORDS:
            record = read_record(RUN / "s11" / corner / name)
            curves.append(s11_db(record["frequency"], record["v_re"] + 1j * record["v_im"],
                                 record["i_re"] + 1j * record["i_im"]))
        axes.plot(record["frequency"] / 1e9, np.max(curves, axis=0), label=corner)
    axes.axhline(-8, color="red", linestyle="--", linewidth=1)
    finish(fig, axes, "s11.png", "frequency (GHz)", "S11 (dB)")


def supply_rejection():
    fig, axes = figure("Supply to differential IF, worst sample of each corner")
    for corner in CORNERS:
        worst = None
        for folder in sorted((RUN / "psrr").glob(f"{corner}_sample_*")):
            ripple = np.max([read_record(folder / f"psrr_state{state}")["ripple"] for state in ("1", "-1")], axis=0)
            if worst is None or ripple.max() > worst.max():
                worst = ripple
                frequency = read_record(folder / "psrr_state1")["frequency"]
        if worst is None:
            raise MeasurementError(f"no psrr samples at {corner}")
        axes.semilogx(frequency, -20 * np.log10(worst), label=corner)
    axes.axhline(40, color="red", linestyle="--", linewidth=1)
    finish(fig, axes, "psrr.png", "ripple frequency (Hz)", "rejection (dB)")


def compression():
    fig, axes = figure("Conversion gain against drive at 10 GHz, tt")
    gains = [conversion_gain_db(RUN / "p1db" / "tt" / f"drive_{level:+d}dbm" / "p1db_record", RF_HZ)
             for level in AMPLITUDES_DBM]
    axes.plot(AMPLITUDES_DBM, gains, marker="o")
    axes.axhline(gains[0] - 1, color="grey", linestyle=":", linewidth=1)
    axes.axvline(-18, color="red", linestyle="--", linewidth=1)
    finish(fig, axes, "p1db.png", "available RF power (dBm)", "gain (dB)", legend=False)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    for plot in (conversion_gain, input_match, supply_rejection, compression):
        plot()


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"plots: {error}")
