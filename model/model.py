"""The model bench: block runs, the fit, the model's records, and the whole circuit at 10 GHz."""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import ngspice_run
from cg_post import IF_HZ, SETTLE_S, conversion_gain_db
from model_fit import core_law_fit, if_pole_fit, law_peak, mixer_alpha, model_gain, odd_law_fit, state_gains
from model_records import (beat_margin_db, pin_amplitude, read_if_record, tone_amplitude as model_tone,
                           worst_intercept_dbm)
from model_run import SAMPLES_PER_LO, compile_model, params_include, run_model
from noise_post import dsb_noise_factor
from p1db import input_p1db_dbm
from psrr_post import rejection_db
from spectrum import MeasurementError, read_record, tone_amplitude

RF_HZ = 10e9
LO_HZ = RF_HZ - IF_HZ
LNA_DRIVES_DBM = (-30, -20, -16, -13, -10, -7, -4)
# the lna's tone is read over ten periods after its coupling networks settle
LNA_SETTLE_S = 5e-9
GAIN_STATES = (0, 1, 2, 3, 4)
STATE_DRIVE_DBM = -30
# peak differential current of the core fixture's norton source; the lna gives up to about 5 mA
CORE_DRIVES_UA = (420, 1500, 2500, 3500, 4500, 5500)
CORE_RECORD_S = 15e-9
CORE_IF_PERIODS = 1
MODEL_DRIVES_DBM = (-30, -25, -20, -18, -16, -15, -14, -13, -12, -11, -10, -9, -8, -7, -6, -5, -4)
MODEL_RECORD_S = 100e-9
BEAT = {"tone1_dbm": -25.0, "tone1_hz": 10e9, "tone2_dbm": -90.0, "tone2_hz": 10.005e9, "record_s": 10e-6}
TWO_TONE_HZ = (10e9, 10.01e9)
TWO_TONE_DBM = (-40.0, -30.0)
MISMATCH_LIBRARIES = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib")


def block_deck(fixture, saves, control):
    """A block run on one of the model bench's fixtures, its records written by wrdata."""
    return "\n".join([f".include model/{fixture}", ".options method=gear reltol=1e-4", saves, ".control",
                      "set wr_singlescale", "set wr_vecnames", control.strip("\n"), ".endc"])


# one lna run a value of parameter, each record named prefix and value
LNA_CONTROL = """
{setup}
foreach value {values}
  alterparam {parameter} = $value
  reset
  tran 2p 6n 0 2p
  let voc = v(rs_p) - v(rs_n)
  let ie = i(Vie_p) - i(Vie_n)
  set record = "{prefix}$value"
  wrdata $record voc ie
  destroy all
end
"""

CORE_CONTROL = """
foreach current {currents}
  alterparam irf_ua = $current
  reset
  tran 2p {stop} 0 2p
  let vif = v(if_p) - v(if_n)
  let ie = i(Vie_p) - i(Vie_n)
  set record = "core_$current"
  wrdata $record vif ie
  destroy all
end
"""

IF_CONTROL = """
alterparam irf_ua = 0
alterparam lo_on = 0
alterparam lo_hold = 0.25
alterparam inj_ac = 1
reset
ac dec 20 1e6 1e9
let z = (v(if_p) - v(if_n)) / (i(Vie_p) - i(Vie_n))
let zr = real(z)
let zi = imag(z)
wrdata if_record zr zi
"""


def deck_body(name):
    """A deck of benches/ without its title line and .end."""
    lines = (ngspice_run.ROOT / "benches" / name).read_text().splitlines()
    return "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")


def mismatch_header(text):
    """The corner's header with the kit's mismatch sections, for one seeded draw."""
    lines = []
    found = 0
    for line in text.splitlines():
        match = re.match(r"^\.lib\s+(\S+)\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and Path(match.group(1)).name in MISMATCH_LIBRARIES:
            found += 1
            if not match.group(2).endswith("_mismatch"):
                line = f".lib {match.group(1)} {match.group(2)}_mismatch"
        lines.append(line)
    if found < 3:
        raise MeasurementError("header names too few of the kit's corner libraries for a mismatch draw")
    return "\n".join(lines) + "\n"


BIAS_BODY = """
Vsup vsup 0 {vdd}
Xbias vsup 0 n_lna1 n_lna2 n_lo n_cb n_bleed ledrix_bias
.include benches/bias_loads.inc
.options method=gear reltol=1e-4
.control
op
let lna1 = i(vi_lna1)
let lna2 = i(vi_lna2)
let cb = i(vi_cb)
let bleed = i(vi_bleed)
echo "bias i_lna1 = $&lna1"
echo "bias i_lna2 = $&lna2"
echo "bias i_cb = $&cb"
echo "bias i_bleed = $&bleed"
let lo = i(vi_lo)
echo "bias i_lo = $&lo"
.endc"""
# the bias cell's outputs at tt are 100, 100, 350, 75 and 100 uA
BIAS_NOMINAL_A = {"i_lna1": 100e-6, "i_lna2": 100e-6, "i_cb": 350e-6, "i_bleed": 75e-6, "i_lo": 100e-6}


def bias_currents(log):
    """The bias cell's output currents from its operating-point log, each within a factor of 2 of nominal."""
    currents = {}
    for name, nominal in BIAS_NOMINAL_A.items():
        match = re.search(rf"^bias {name} = (\S+)\s*$", log, re.MULTILINE)
        if not match:
            raise MeasurementError(f"bias run printed no {name}")
        try:
            value = float(match.group(1))
        except ValueError:
            raise MeasurementError(f"bias run printed {name} = {match.group(1)}") from None
        if not nominal / 2 < value < nominal * 2:
            raise MeasurementError(f"bias current {name} = {value:.4g} A is not near {nominal:.4g} A")
        currents[name] = value
    return currents


def bias_parameters(header, netlist, folder):
    """.param lines with the bias cell's output currents at this corner."""
    run_folder = folder / "bias"
    run_folder.mkdir(exist_ok=True)
    ngspice_run.write_spiceinit(run_folder)
    log = ngspice_run.run(run_folder, "bias", ngspice_run.deck_text("ledrix model bench, bias", header, netlist,
                                                                   BIAS_BODY))
    currents = bias_currents(log)
    print("bias currents " + ", ".join(f"{name} {value * 1e6:.2f} uA" for name, value in currents.items()),
          file=sys.stderr)
    return "\n".join(f".param {name}={value:.6e}" for name, value in currents.items())


def shares(values, count):
    """values dealt into count runs in turn, so that each run gets low and high drives."""
    return [values[index::count] for index in range(count)]


def start_runs(header, netlist, folder):
    mismatch = folder / "psrr" / "header_mismatch.spice"
    mismatch.parent.mkdir(exist_ok=True)
    mismatch.write_text(mismatch_header(Path(header).read_text()))
    bias = bias_parameters(header, netlist, folder)
    lna_saves = ".save v(rs_p) v(rs_n) i(Vie_p) i(Vie_n)"
    core_saves = ".save v(if_p) v(if_n) i(Vie_p) i(Vie_n)"

    # (folder, run, header, body); the sweeps are split into runs side by side in one folder,
    # because the serial core sweep set the bench's time
    runs = []
    for index, drives in enumerate(shares(LNA_DRIVES_DBM, 2)):
        control = LNA_CONTROL.format(setup="", values=" ".join(str(drive) for drive in drives), parameter="rf_dbm",
                                     prefix="lna_")
        runs.append(("lna", f"lna{index}", header, bias + "\n" + block_deck("model_lna.inc", lna_saves, control)))
    # gain states at one small drive
    control = LNA_CONTROL.format(setup=f"alterparam rf_dbm = {STATE_DRIVE_DBM}",
                                 values=" ".join(str(state) for state in GAIN_STATES[1:]), parameter="gain_state",
                                 prefix="lna_state")
    runs.append(("lna", "lna_states", header, bias + "\n" + block_deck("model_lna.inc", lna_saves, control)))
    for index, currents in enumerate(shares(CORE_DRIVES_UA, 3)):
        control = CORE_CONTROL.format(currents=" ".join(str(current) for current in currents),
                                      stop=f"{CORE_RECORD_S * 1e9:g}n")
        runs.append(("core", f"core{index}", header, bias + "\n" + block_deck("model_core.inc", core_saves, control)))
    runs += [
        ("ifresp", "ifresp", header, bias + "\n" + block_deck("model_core.inc", "", IF_CONTROL)),
        ("noise", "noise", header, deck_body("noise.sp")),
        ("psrr", "psrr", mismatch, deck_body("psrr.sp")),
        ("circuit", "circuit", header, deck_body("cg_10g.sp")),
    ]

    # each folder's .spiceinit is written once, before any run starts: a rewrite while another
    # ngspice reads it loses the source path
    for folder_name in dict.fromkeys(folder_name for folder_name, _, _, _ in runs):
        (folder / folder_name).mkdir(exist_ok=True)
        ngspice_run.write_spiceinit(folder / folder_name)
    started = []
    for folder_name, name, run_header, body in runs:
        run_folder = folder / folder_name
        text = ngspice_run.deck_text(f"ledrix model bench, {name}", run_header, netlist, body)
        started.append((run_folder, name, ngspice_run.start(run_folder, name, text)))
    for run_folder, name, process in started:
        ngspice_run.finish(run_folder, name, process)
    return {run_folder.name: run_folder for run_folder, _, _ in started}


def lna_record(folder, name):
    """Pin amplitude and emitter current of one lna record."""
    record = read_record(folder / name)
    for column in ("time", "voc", "ie"):
        if column not in record:
            raise MeasurementError(f"{name}: no column {column}")
    source = tone_amplitude(record["time"], record["voc"], RF_HZ, LNA_SETTLE_S, 1e9, 1)
    current = tone_amplitude(record["time"], record["ie"], RF_HZ, LNA_SETTLE_S, 1e9, 1)
    return source / 2, current


def lna_sweep(folder):
    amplitudes, currents = [], []
    for drive in LNA_DRIVES_DBM:
        amplitude, current = lna_record(folder, f"lna_{drive}")
        amplitudes.append(amplitude)
        currents.append(current)
        print(f"lna drive {drive} dBm: {current / amplitude * 1e3:.3f} mS into the core", file=sys.stderr)
    return amplitudes, currents


def lna_states(folder):
    """Each gain state's lna current as a ratio to full gain's, both at STATE_DRIVE_DBM."""
    amplitude, full = lna_record(folder, f"lna_{STATE_DRIVE_DBM}")
    currents = {}
    for state in GAIN_STATES[1:]:
        state_amplitude, currents[state] = lna_record(folder, f"lna_state{state}")
        if abs(state_amplitude / amplitude - 1) > 1e-3:
            raise MeasurementError(f"lna_state{state}: drive differs from the full-gain record's")
    return state_gains(full, currents)


def core_sweep(folder):
    """Emitter current and if amplitudes of the core at each drive."""
    currents, outputs = [], []
    for drive in CORE_DRIVES_UA:
        record = read_record(folder / f"core_{drive}")
        for column in ("time", "vif", "ie"):
            if column not in record:
                raise MeasurementError(f"core_{drive}: no column {column}")
        output = tone_amplitude(record["time"], record["vif"], IF_HZ, SETTLE_S, IF_HZ, CORE_IF_PERIODS)
        current = tone_amplitude(record["time"], record["ie"], RF_HZ, SETTLE_S, IF_HZ, CORE_IF_PERIODS)
        if not (output > 0 and current > 0):
            raise MeasurementError(f"core_{drive}: no tone at the if or at the emitters")
        currents.append(current)
        outputs.append(output)
        print(f"core drive {current * 1e3:.3f} mA: {output / current:.2f} ohm", file=sys.stderr)
    return currents, outputs


def if_response(folder):
    record = read_record(folder / "if_record")
    for column in ("frequency", "zr", "zi"):
        if column not in record:
            raise MeasurementError(f"if_record: no column {column}")
    return if_pole_fit(record["frequency"], record["zr"] + 1j * record["zi"])


def fit(folders, temperature_c):
    amplitudes, currents = lna_sweep(folders["lna"])
    g1, g3, g5 = odd_law_fit(amplitudes, currents)
    states = lna_states(folders["lna"])
    r0, pole = if_response(folders["ifresp"])
    transimpedance, c3, c5 = core_law_fit(*core_sweep(folders["core"]))
    return {
        "LO_HZ": LO_HZ,
        "SAMPLES_PER_LO": SAMPLES_PER_LO,
        "LNA_G1": g1,
        "LNA_G3": g3,
        "LNA_G5": g5,
        "LNA_V_PEAK": law_peak(g1, g3, g5),
        **{f"LNA_STATE_GAIN_{state}": gain for state, gain in states.items()},
        "MIXER_ALPHA": mixer_alpha(transimpedance, r0, pole, IF_HZ, SAMPLES_PER_LO),
        "MIXER_C3": c3,
        "MIXER_C5": c5,
        "MIXER_I_PEAK": law_peak(1.0, c3, c5),
        "IF_R0": r0,
        "IF_POLE_HZ": pole,
        "NF_DB": 10 * math.log10(dsb_noise_factor(folders["noise"], temperature_c)),
        "REJECTION_DB": rejection_db(folders["psrr"], 0),
        "SEED": 1,
    }


def model_gain_db(executable, folder, name, dbm, gain_state=0):
    record = run_model(executable, folder, name, tone1_dbm=float(dbm), tone1_hz=RF_HZ, record_s=MODEL_RECORD_S,
                       gain_state=gain_state)
    samples, step = read_if_record(record)
    return 20 * math.log10(model_tone(samples, step, IF_HZ) / pin_amplitude(dbm))


def two_tone(executable, folder):
    low, high = TWO_TONE_HZ
    spacing = high - low
    columns = {"lower_tone": [], "lower_product": [], "upper_tone": [], "upper_product": []}
    for dbm in TWO_TONE_DBM:
        record = run_model(executable, folder, f"two_tone_{dbm:+.0f}dbm", tone1_dbm=dbm, tone1_hz=low,
                           tone2_dbm=dbm, tone2_hz=high, record_s=MODEL_RECORD_S)
        samples, step = read_if_record(record)
        level = {frequency: 20 * math.log10(model_tone(samples, step, frequency))
                 for frequency in (IF_HZ - spacing, IF_HZ, IF_HZ + spacing, IF_HZ + 2 * spacing)}
        columns["lower_product"].append(level[IF_HZ - spacing])
        columns["lower_tone"].append(level[IF_HZ])
        columns["upper_tone"].append(level[IF_HZ + spacing])
        columns["upper_product"].append(level[IF_HZ + 2 * spacing])
    return worst_intercept_dbm(list(TWO_TONE_DBM), columns["lower_tone"], columns["lower_product"],
                               columns["upper_tone"], columns["upper_product"])


def main():
    header, netlist, folder = ngspice_run.signoff_environment()
    corner = os.environ.get("SIGNOFF_CORNER")
    temperature = os.environ.get("SIGNOFF_TEMP")
    if not corner or temperature is None:
        raise MeasurementError("SIGNOFF_CORNER or SIGNOFF_TEMP unset")
    folders = start_runs(header, netlist, folder)

    parameters = fit(folders, float(temperature))
    for name, value in parameters.items():
        print(f"model parameter {name} = {value:.6g}", file=sys.stderr)
    expected = model_gain(parameters["LNA_G1"], parameters["MIXER_ALPHA"], parameters["IF_R0"],
                          parameters["IF_POLE_HZ"], IF_HZ, SAMPLES_PER_LO)

    model_folder = folder / "model"
    executable = compile_model(model_folder, parameters)
    gains = [model_gain_db(executable, model_folder, f"drive_{dbm:+d}dbm", dbm) for dbm in MODEL_DRIVES_DBM]
    model_cg = gains[0]
    state_gains_db = {0: model_cg}
    for state in GAIN_STATES[1:]:
        state_gains_db[state] = model_gain_db(executable, model_folder, f"state{state}_{MODEL_DRIVES_DBM[0]:+d}dbm",
                                              MODEL_DRIVES_DBM[0], state)
    (folder / "ledrix_params.svh").write_text(params_include(parameters, state_gains_db, corner))
    p1db, reached = input_p1db_dbm(list(MODEL_DRIVES_DBM), gains)
    if not reached:
        raise MeasurementError(f"the model does not compress by 1 dB up to {MODEL_DRIVES_DBM[-1]} dBm")
    circuit_cg = conversion_gain_db(folders["circuit"] / "cg_10", RF_HZ)

    print(f"model gain from its equation {20 * math.log10(expected):.4f} dB", file=sys.stderr)
    print(f"model_cg_10g_db = {model_cg:.4f}")
    print(f"circuit_cg_10g_db = {circuit_cg:.4f}")
    print(f"cg_error_db = {abs(model_cg - circuit_cg):.4f}")
    for state, gain in state_gains_db.items():
        print(f"model_cg_state{state}_db = {gain:.4f}")
    print(f"ip1db_dbm = {p1db:.3f}")
    print(f"lna_gm_ms = {parameters['LNA_G1'] * 1e3:.4f}")
    print(f"core_alpha = {parameters['MIXER_ALPHA']:.4f}")
    print(f"if_r0_ohm = {parameters['IF_R0']:.3f}")
    print(f"if_pole_mhz = {parameters['IF_POLE_HZ'] / 1e6:.2f}")
    print(f"input_nf_db = {parameters['NF_DB']:.4f}")
    print(f"supply_rejection_db = {parameters['REJECTION_DB']:.3f}")

    # the long records run at the typical corner only
    if corner == "tt":
        record = run_model(executable, model_folder, "beat_record", noise=1, **BEAT)
        samples, step = read_if_record(record)
        margin = beat_margin_db(samples, step, BEAT["tone2_hz"] - LO_HZ, BEAT["tone1_hz"] - LO_HZ)
        intercept, slope_1, slope_3 = two_tone(executable, model_folder)
        print(f"two-tone slopes {slope_1:.3f} and {slope_3:.3f}", file=sys.stderr)
        print(f"beat_margin_db = {margin:.3f}")
        print(f"iip3_dbm = {intercept:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"model: {error}")
