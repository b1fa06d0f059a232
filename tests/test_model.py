import math

import pytest

from model_fit import model_gain, sampled_sign_conversion
from model_records import beat_margin_db, pin_amplitude, read_if_record, tone_amplitude
from model_run import SAMPLES_PER_LO, compile_model, run_model
from spectrum import MeasurementError

LO_HZ = 9.9e9
LINEAR = {"LNA_G1": 0.03, "MIXER_ALPHA": 0.9, "IF_R0": 220.0, "IF_POLE_HZ": 450e6}


def gain_db(executable, folder, dbm, name="record", **plusargs):
    record = run_model(executable, folder, name, tone1_dbm=float(dbm), tone1_hz=10e9, record_s=100e-9, **plusargs)
    samples, step = read_if_record(record)
    return 20 * math.log10(tone_amplitude(samples, step, 100e6) / pin_amplitude(dbm))


def average_of_period(frequency):
    """The record's one-period average at this IF."""
    angle = math.pi * frequency / LO_HZ
    return abs(math.sin(angle) / (SAMPLES_PER_LO * math.sin(angle / SAMPLES_PER_LO)))


def test_gain_equals_its_equation(tmp_path):
    executable = compile_model(tmp_path, LINEAR)
    expected = model_gain(0.03, 0.9, 220.0, 450e6, 100e6, SAMPLES_PER_LO) * average_of_period(100e6)
    assert gain_db(executable, tmp_path, -30) == pytest.approx(20 * math.log10(expected), abs=0.01)
    assert gain_db(executable, tmp_path, -10) == pytest.approx(20 * math.log10(expected), abs=0.01)
    assert 20 * math.log10(expected) == pytest.approx(20 * math.log10(0.03 * 0.9 * 220 * 2 / math.pi) - 0.19, abs=0.05)


def test_cubic_law_compresses_by_its_equation(tmp_path):
    g1, g3 = 0.03, -0.5
    executable = compile_model(tmp_path, dict(LINEAR, LNA_G3=g3))
    amplitude = pin_amplitude(-10)
    expected = 20 * math.log10(1 + 0.75 * g3 / g1 * amplitude ** 2)
    drop = gain_db(executable, tmp_path, -10) - gain_db(executable, tmp_path, -40)
    assert drop == pytest.approx(expected, abs=0.02)
    assert drop < -0.5


def test_supply_ripple_meets_its_rejection(tmp_path):
    executable = compile_model(tmp_path, dict(LINEAR, REJECTION_DB=40.0))
    record = run_model(executable, tmp_path, "ripple", tone1_dbm=-400.0, ripple_v=0.01, ripple_hz=10e6,
                       record_s=100e-9)
    samples, step = read_if_record(record)
    assert tone_amplitude(samples, step, 10e6) == pytest.approx(0.01 * 10 ** (-40 / 20) * average_of_period(10e6),
                                                             rel=1e-3)


def test_beat_margin_follows_the_noise_figure(tmp_path):
    nf_db = 6.0
    executable = compile_model(tmp_path, dict(LINEAR, NF_DB=nf_db))
    record = run_model(executable, tmp_path, "beat", noise=1, tone1_dbm=-25.0, tone1_hz=10e9, tone2_dbm=-90.0,
                       tone2_hz=10.005e9, record_s=2e-6)
    samples, step = read_if_record(record)
    margin = beat_margin_db(samples, step, 105e6, 100e6)
    # both sidebands' noise against one sideband's tone, in a bin of 2.004 times 500 kHz
    density = 10 ** (nf_db / 10) * 1.380649e-23 * 290 * 100
    expected = 10 * math.log10((pin_amplitude(-90) ** 2 / 2) / (2 * density * 2.004 * 500e3))
    assert margin == pytest.approx(expected, abs=1.5)


def test_missing_plusarg_or_parameter_fails(tmp_path):
    executable = compile_model(tmp_path, LINEAR)
    with pytest.raises(MeasurementError):
        run_model(executable, tmp_path, "record", record_s="garbled")
    with pytest.raises(MeasurementError):
        compile_model(tmp_path / "bad", {"NO_SUCH_PARAMETER": 1.0})


def test_numpy_and_odd_values_reach_the_model_or_fail(tmp_path):
    import numpy as np
    executable = compile_model(tmp_path, dict(LINEAR, MIXER_ALPHA=np.float64(0.45), IF_R0=np.float64(440)))
    expected = model_gain(0.03, 0.9, 220.0, 450e6, 100e6, SAMPLES_PER_LO) * average_of_period(100e6)
    assert gain_db(executable, tmp_path, -30) == pytest.approx(20 * math.log10(expected), abs=0.01)
    for value in (math.nan, math.inf, "0.5", None):
        with pytest.raises(MeasurementError):
            compile_model(tmp_path / "bad", dict(LINEAR, MIXER_ALPHA=value))


def test_noise_density_at_the_if_is_the_dsb_estimate(tmp_path):
    import numpy as np
    nf_db = 6.0
    executable = compile_model(tmp_path, dict(LINEAR, NF_DB=nf_db))
    record = run_model(executable, tmp_path, "noise", noise=1, tone1_dbm=-400.0, record_s=4e-6)
    samples, step = read_if_record(record)
    frequencies = np.fft.rfftfreq(len(samples), step)
    density = 2 * step * np.abs(np.fft.rfft(samples)) ** 2 / len(samples)
    band = (frequencies >= 50e6) & (frequencies <= 150e6)
    conversion = [model_gain(0.03, 0.9, 220.0, 450e6, frequency, SAMPLES_PER_LO) for frequency in frequencies[band]]
    at_input = np.mean(density[band] / np.square(conversion))
    # two sidebands at the pins' density, F k T0 R
    expected = 2 * 10 ** (nf_db / 10) * 1.380649e-23 * 290 * 100
    assert 10 * math.log10(at_input / expected) == pytest.approx(0.0, abs=0.4)


def test_gain_state_scales_the_lna(tmp_path):
    executable = compile_model(tmp_path, dict(LINEAR, LNA_STATE_GAIN_2=0.5, LNA_STATE_GAIN_4=0.25))
    full = gain_db(executable, tmp_path, -30)
    assert gain_db(executable, tmp_path, -30, gain_state=4) - full == pytest.approx(-12.04, abs=0.01)
    assert gain_db(executable, tmp_path, -30, gain_state=2) - full == pytest.approx(-6.02, abs=0.01)
    assert gain_db(executable, tmp_path, -30, gain_state=1) == pytest.approx(full, abs=0.001)


def test_gain_state_out_of_range_fails(tmp_path):
    executable = compile_model(tmp_path, LINEAR)
    with pytest.raises(MeasurementError):
        gain_db(executable, tmp_path, -30, gain_state=5)


def test_core_law_compresses_by_its_equation(tmp_path):
    c3 = -2e4
    executable = compile_model(tmp_path, dict(LINEAR, MIXER_C3=c3))
    current = 0.03 * pin_amplitude(-10)
    expected = 20 * math.log10(1 + 0.75 * c3 * current ** 2)
    drop = gain_db(executable, tmp_path, -10) - gain_db(executable, tmp_path, -40)
    assert drop == pytest.approx(expected, abs=0.02)
    assert drop < -1.5


def test_core_law_follows_the_gain_state(tmp_path):
    c3 = -2e4
    executable = compile_model(tmp_path, dict(LINEAR, MIXER_C3=c3, LNA_STATE_GAIN_4=0.25))
    current = 0.25 * 0.03 * pin_amplitude(-10)
    expected = 20 * math.log10(1 + 0.75 * c3 * current ** 2)
    drop = gain_db(executable, tmp_path, -10, gain_state=4) - gain_db(executable, tmp_path, -40, gain_state=4)
    assert drop == pytest.approx(expected, abs=0.02)
    assert drop > -0.2


def test_core_law_sets_the_intercept(tmp_path):
    from model import two_tone
    c3 = -2e4
    executable = compile_model(tmp_path, dict(LINEAR, MIXER_C3=c3))
    intercept, slope_1, slope_3 = two_tone(executable, tmp_path)
    # a cubic's intercept: current amplitude sqrt(4 / (3 |c3|)) at the core, over g1 at the pins
    # the measured slopes carry the tones' slight compression at -30 dBm into the lines, about 0.15 dB
    amplitude = math.sqrt(4 / (3 * abs(c3))) / 0.03
    assert intercept == pytest.approx(10 * math.log10(amplitude ** 2 / (2 * 100) / 1e-3), abs=0.25)
    assert (slope_1, slope_3) == pytest.approx((1.0, 3.0), abs=0.05)


def test_core_law_is_held_beyond_its_peak(tmp_path):
    c3 = -2e4
    peak = math.sqrt(1 / (3 * abs(c3)))
    executable = compile_model(tmp_path, dict(LINEAR, MIXER_C3=c3, MIXER_I_PEAK=peak))
    low = gain_db(executable, tmp_path, -4)
    high = gain_db(executable, tmp_path, 6)
    # held at the peak, the fundamental grows by less than the drive
    assert high - low < -3.0
    assert high - low > -10.0


def test_parameters_include_compiles_with_its_values(tmp_path):
    from model_run import params_include, tool
    import subprocess
    parameters = {"LO_HZ": 9.9e9, "SAMPLES_PER_LO": 20, "LNA_G1": 0.0295, "MIXER_C3": -1.25e4, "SEED": 1}
    gains = {0: 11.7, 1: 8.4, 2: 5.2, 3: 2.1, 4: -1.5}
    text = params_include(parameters, gains, "tt")
    lines = text.splitlines()
    assert lines[0] == "// generated by make model-params (model/model.py, model bench at tt); do not edit"
    assert lines[1] == "localparam real LO_HZ = 9.9e9;"
    assert lines[2] == "localparam integer SAMPLES_PER_LO = 20;"
    assert "localparam integer SEED = 1;" in lines
    assert lines[-5:] == [f"localparam real GAIN_DB_{state} = {gain};" for state, gain in gains.items()]
    (tmp_path / "params.svh").write_text(text)
    (tmp_path / "top.sv").write_text('`timescale 1ps / 1fs\nmodule top;\n  `include "params.svh"\n'
                                     '  initial $display("%g %0d %g %g", LO_HZ, SEED, MIXER_C3, GAIN_DB_4);\nendmodule\n')
    subprocess.run([tool("iverilog"), "-g2012", "-I", str(tmp_path), "-o", str(tmp_path / "top.vvp"),
                    str(tmp_path / "top.sv")], check=True)
    shown = subprocess.run([tool("vvp"), "-n", str(tmp_path / "top.vvp")], capture_output=True, text=True, check=True)
    assert shown.stdout.split()[:4] == ["9.9e+09", "1", "-12500", "-1.5"]


@pytest.mark.parametrize("gains, value", [
    ({0: 11.7, 1: 8.4, 2: 5.2, 3: 2.1}, 0.03),
    ({0: 11.7, 1: 8.4, 2: 5.2, 3: 2.1, 4: -1.5}, math.nan),
    ({0: 11.7, 1: 8.4, 2: 5.2, 3: 2.1, 4: -1.5}, "0.03"),
])
def test_parameters_include_needs_every_state_and_numbers(gains, value):
    from model_run import params_include
    with pytest.raises(MeasurementError):
        params_include({"LO_HZ": 9.9e9, "LNA_G1": value}, gains, "tt")
