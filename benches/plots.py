"""Datasheet curves from a finished signoff run, written to doc/plots/."""

import os
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import cg
import p1db
from cg_post import IF_HZ, conversion_gain_db
from model import MODEL_DRIVES_DBM
from model_records import pin_amplitude, read_if_record, tone_amplitude
from noise_post import SIDE_AND_INDEX, state_breakdowns
from s11_post import STEERED, s11_db
from spectrum import MeasurementError, read_record

ROOT = Path(__file__).resolve().parent.parent
# another run's folder and its name in the notes, e.g. a clean clone's: RUN=.../build/signoff/ledrix RUN_NAME="..."
RUN = Path(os.environ.get("RUN", ROOT / "build" / "signoff" / "ledrix")) / "spec"
SWEEP = ROOT / "build" / "cg_sweep" / "spec" / "cg_sweep"
# the sign-off run's noise records, else those of signoff sim signoff/ledrix.toml noise --corner tt
NOISE_RUNS = (RUN / "noise" / "tt", ROOT / "build" / "signoff" / "ledrix.sim.noise" / "spec" / "noise" / "tt")
LIMITS = ROOT / "signoff" / "ledrix.limits.toml"
OUT = ROOT / "doc" / "plots"
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot", "fast_cold")
GAIN_STATES = (0, 1, 2, 3, 4)
SIGNOFF_RUN = os.environ.get("RUN_NAME", "signoff run in build/signoff/ledrix")

SWEEP_CORNERS = ("tt", "slow_hot")
SWEEP_GHZ = tuple(range(6, 19))

# noise groups as the datasheet names them; anything under 1 % of the noise factor joins "other"
GROUP_NAMES = {
    "rrf": "source", "xlna": "LNA", "xlo": "LO buffer", "rlo": "LO source", "xbias": "bias cell",
    "xle": "emitter coils", "xcore.quad": "quad", "xcore.if_loads": "IF loads", "xcore.bleed": "bleed",
    "xcore.resistors": "core resistors", "xcore.cb_pair": "cb pair", "xcore.cb_replica": "cb replica",
    "xlin": "LNA coils", "xlpeak": "LNA coils", "xlload": "LNA coils",
}
SMALL_SHARE = 0.01


def figure(title, run=SIGNOFF_RUN):
    fig, axes = plt.subplots(figsize=(5, 3.2), dpi=90)
    axes.set_title(title, fontsize=9)
    axes.grid(True, alpha=0.4)
    note = f"extracted core, other blocks schematic; {run}"
    fig.text(0.99, 0.01, note, fontsize=6, ha="right", va="bottom", color="grey")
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
        gains = cg.gains_db(RUN / "cg" / corner, cg.RUNS)
        axes.plot([run.rf_ghz for run in cg.RUNS], list(gains.values()), marker="o", label=corner)
    axes.axhline(8, color="red", linestyle="--", linewidth=1)
    finish(fig, axes, "cg.png", "RF frequency (GHz)", "gain (dB)")


def input_match():
    fig, axes = figure("Differential S11, worst steered and gain state")
    for corner in CORNERS:
        curves = []
        for name in (f"s11_gain{gain}_state{state}" for gain in GAIN_STATES for state in STEERED):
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
            ripple = np.max([read_record(folder / f"psrr_gain{gain}_state{state}")["ripple"]
                             for gain in (0, 4) for state in STEERED], axis=0)
            if worst is None or ripple.max() > worst.max():
                worst = ripple
                frequency = read_record(folder / "psrr_gain0_state1")["frequency"]
        if worst is None:
            raise MeasurementError(f"no psrr samples at {corner}")
        axes.semilogx(frequency, -20 * np.log10(worst), label=corner)
    axes.axhline(40, color="red", linestyle="--", linewidth=1)
    finish(fig, axes, "psrr.png", "ripple frequency (Hz)", "rejection (dB)")


def compression():
    fig, axes = figure("Conversion gain against drive at 10 GHz: model lines, transistors at tt")
    for corner in CORNERS:
        gains = [model_gain_db(RUN / "model" / corner / "model" / f"drive_{level:+d}dbm", level)
                 for level in MODEL_DRIVES_DBM]
        axes.plot(MODEL_DRIVES_DBM, gains, linewidth=1, label=f"model, {corner}")
    gains = cg.gains_db(RUN / "p1db" / "tt", p1db.RUNS)
    axes.plot(p1db.AMPLITUDES_DBM, list(gains.values()), "ko", label="transistors, tt")
    axes.axvline(-18, color="red", linestyle="--", linewidth=1)
    finish(fig, axes, "p1db.png", "available RF power (dBm)", "gain (dB)")


def model_gain_db(path, dbm):
    samples, step = read_if_record(path)
    return 20 * np.log10(tone_amplitude(samples, step, IF_HZ) / pin_amplitude(dbm))


def gain_curve():
    fig, axes = figure("Conversion gain in 1 GHz steps, -30 dBm RF, 0 dBm LO", "make cg-sweep in build/cg_sweep")
    for corner in SWEEP_CORNERS:
        gains = [conversion_gain_db(SWEEP / corner / f"cg_{ghz}", ghz * 1e9) for ghz in SWEEP_GHZ]
        axes.plot(SWEEP_GHZ, gains, marker="o", markersize=3, label=corner)
    axes.axhline(8, color="red", linestyle="--", linewidth=1)
    finish(fig, axes, "cg_sweep.png", "RF frequency (GHz)", "gain (dB)")


def corner_temperature(name):
    for corner in tomllib.loads(LIMITS.read_text())["corner"]:
        if corner["name"] == name:
            return float(corner["temp"])
    raise MeasurementError(f"{LIMITS}: no corner {name}")


def noise_groups(shares):
    """Shares summed by device group, the small ones lumped together, largest first."""
    factor = sum(shares.values())
    groups = {}
    for block, value in shares.items():
        name = GROUP_NAMES.get(SIDE_AND_INDEX.sub("", block), block)
        groups[name] = groups.get(name, 0) + value
    small = sum(value for value in groups.values() if value < SMALL_SHARE * factor)
    groups = {name: value for name, value in groups.items() if value >= SMALL_SHARE * factor}
    if small:
        groups["other"] = small
    return sorted(groups.items(), key=lambda item: item[1])


def noise_breakdown():
    folder = next((folder for folder in NOISE_RUNS if folder.is_dir()), None)
    if folder is None:
        raise MeasurementError(f"no noise records at tt in {' or '.join(str(run) for run in NOISE_RUNS)}")
    states = state_breakdowns(folder, corner_temperature("tt"))
    state, shares = max(states.items(), key=lambda item: sum(item[1].values()))
    factor = sum(shares.values())
    groups = noise_groups(shares)
    title = f"Noise factor F = {factor:.2f} ({10 * np.log10(factor):.2f} dB DSB) by group, tt, held state {state}"
    where = SIGNOFF_RUN if RUN in folder.parents else folder.parent.parent.parent.relative_to(ROOT)
    fig, axes = figure(title, f"noise bench at tt in {where}")
    names = [name for name, value in groups]
    percent = [100 * value / factor for name, value in groups]
    bars = axes.barh(names, percent, color="tab:blue")
    labels = [f"{value:.2f}" if value >= 0.01 else "< 0.01" for name, value in groups]
    axes.bar_label(bars, labels=labels, fontsize=7, padding=2)
    axes.set_xlim(0, max(percent) * 1.2)
    axes.tick_params(axis="y", labelsize=7)
    axes.yaxis.grid(False)
    finish(fig, axes, "noise.png", "share of the noise factor F (%), labels give the part of F", "", legend=False)


def state_gains(log, states=(1, 2, 3, 4)):
    """Each gain state's LNA gain against full gain, from the lines a steps run printed."""
    path = Path(log)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    printed = dict(re.findall(r"^lna_gain(\d)_db = (\S+)$", path.read_text(errors="replace"), re.MULTILINE))
    missing = [state for state in states if str(state) not in printed]
    if missing:
        raise MeasurementError(f"{path}: no gain for state {', '.join(map(str, missing))}")
    try:
        return [0.0] + [float(printed[str(state)]) for state in states]
    except ValueError:
        raise MeasurementError(f"{path}: unreadable gain") from None


def gain_states():
    fig, axes = figure("LNA gain in each gain state at 10 GHz, loaded by the core")
    for corner in CORNERS:
        gains = state_gains(RUN / "steps" / corner / "run.log")
        axes.plot(range(len(gains)), gains, marker="o", label=corner)
    axes.plot(range(5), [-3 * state for state in range(5)], color="grey", linestyle=":", linewidth=1,
              label="3 dB steps")
    axes.set_xticks(range(5))
    finish(fig, axes, "gain_states.png", "gain state (g = 0000, 0001, 0011, 0111, 1111)", "gain from full (dB)")


PLOTS = {"cg": conversion_gain, "s11": input_match, "psrr": supply_rejection, "p1db": compression,
         "cg_sweep": gain_curve, "noise": noise_breakdown, "gain_states": gain_states}


def main(names):
    unknown = [name for name in names if name not in PLOTS]
    if unknown:
        raise MeasurementError(f"no plot named {', '.join(unknown)}; plots are {', '.join(PLOTS)}")
    OUT.mkdir(parents=True, exist_ok=True)
    for name in names or PLOTS:
        PLOTS[name]()


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        sys.exit(f"plots: {error}")
