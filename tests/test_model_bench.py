import math

import numpy as np
import pytest

from model import (CORE_DRIVES_UA, GAIN_STATES, LNA_DRIVES_DBM, STATE_DRIVE_DBM, core_sweep, if_response,
                   lna_states, lna_sweep, mismatch_header)
from records import uneven_time, write_record
from spectrum import MeasurementError

HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_typ
.lib /kit/models/cornerHBT.lib hbt_typ
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=1 reltol=1e-4
"""


def write_lna_records(folder, transconductance=0.03):
    time = uneven_time(stop=6e-9, count=6000)
    for drive in LNA_DRIVES_DBM:
        voc = math.sqrt(8 * 100 * 1e-3 * 10 ** (drive / 10))
        current = transconductance * voc / 2 * (1 - 0.5 * (voc / 2) ** 2)
        write_record(folder / f"lna_{drive}", {"time": time, "voc": voc * np.sin(2 * math.pi * 10e9 * time),
                                               "ie": -current * np.sin(2 * math.pi * 10e9 * time)})


def test_lna_sweep_reads_each_drive(tmp_path):
    write_lna_records(tmp_path)
    amplitudes, currents = lna_sweep(tmp_path)
    assert len(amplitudes) == len(LNA_DRIVES_DBM)
    assert currents[0] / amplitudes[0] == pytest.approx(0.03, rel=1e-3)
    assert amplitudes[1] / amplitudes[0] == pytest.approx(10 ** 0.5, rel=1e-4)


def test_missing_or_garbled_lna_records_fail(tmp_path):
    write_lna_records(tmp_path)
    (tmp_path / f"lna_{LNA_DRIVES_DBM[3]}").unlink()
    with pytest.raises(MeasurementError):
        lna_sweep(tmp_path)
    write_lna_records(tmp_path)
    path = tmp_path / f"lna_{LNA_DRIVES_DBM[2]}"
    path.write_text(path.read_text().replace("e-", "x-", 5))
    with pytest.raises(MeasurementError):
        lna_sweep(tmp_path)
    write_lna_records(tmp_path)
    write_record(tmp_path / f"lna_{LNA_DRIVES_DBM[0]}", {"time": uneven_time(6e-9, 100), "voc": np.zeros(101)})
    with pytest.raises(MeasurementError):
        lna_sweep(tmp_path)


def write_state_records(folder, ratios, transconductance=0.03):
    time = uneven_time(stop=6e-9, count=6000)
    voc = math.sqrt(8 * 100 * 1e-3 * 10 ** (STATE_DRIVE_DBM / 10))
    for state, ratio in ratios.items():
        current = ratio * transconductance * voc / 2
        write_record(folder / f"lna_state{state}", {"time": time, "voc": voc * np.sin(2 * math.pi * 10e9 * time),
                                                    "ie": current * np.sin(2 * math.pi * 10e9 * time + 0.4)})


def test_lna_states_against_full_gain(tmp_path):
    write_lna_records(tmp_path)
    full = 1 - 0.5 * (math.sqrt(8 * 100 * 1e-3 * 10 ** (STATE_DRIVE_DBM / 10)) / 2) ** 2
    ratios = {1: 0.7, 2: 0.5, 3: 0.35, 4: 0.2}
    write_state_records(tmp_path, ratios)
    gains = lna_states(tmp_path)
    assert sorted(gains) == list(GAIN_STATES[1:])
    for state, ratio in ratios.items():
        assert gains[state] == pytest.approx(ratio / full, rel=1e-3)


def test_missing_or_wrong_state_records_fail(tmp_path):
    write_lna_records(tmp_path)
    write_state_records(tmp_path, {1: 0.7, 2: 0.5, 3: 0.35})
    with pytest.raises(MeasurementError):
        lna_states(tmp_path)
    write_state_records(tmp_path, {4: 0.2})
    path = tmp_path / "lna_state4"
    path.write_text(path.read_text().replace("e-", "x-", 3))
    with pytest.raises(MeasurementError):
        lna_states(tmp_path)
    write_state_records(tmp_path, {4: 0.0})
    with pytest.raises(MeasurementError):
        lna_states(tmp_path)
    # a state record at another drive level
    time = uneven_time(stop=6e-9, count=6000)
    write_record(tmp_path / "lna_state4", {"time": time, "voc": 0.1 * np.sin(2 * math.pi * 10e9 * time),
                                           "ie": 1e-4 * np.sin(2 * math.pi * 10e9 * time)})
    with pytest.raises(MeasurementError):
        lna_states(tmp_path)


def write_core_records(folder, transimpedance=130.0, c3=-2e4):
    time = uneven_time(stop=15e-9, count=15000)
    for drive in CORE_DRIVES_UA:
        current = 0.9 * drive * 1e-6
        output = transimpedance * (current + 0.75 * c3 * current ** 3)
        write_record(folder / f"core_{drive}", {"time": time, "vif": output * np.cos(2 * math.pi * 100e6 * time),
                                                "ie": current * np.sin(2 * math.pi * 10e9 * time)})


def test_core_sweep_of_known_records(tmp_path):
    write_core_records(tmp_path)
    currents, outputs = core_sweep(tmp_path)
    assert currents[0] == pytest.approx(0.9 * CORE_DRIVES_UA[0] * 1e-6, rel=1e-3)
    assert outputs[0] / currents[0] == pytest.approx(130.0 * (1 - 0.75 * 2e4 * currents[0] ** 2), rel=1e-3)
    assert outputs[-1] / currents[-1] < outputs[0] / currents[0]


def test_missing_garbled_or_silent_core_records_fail(tmp_path):
    write_core_records(tmp_path)
    (tmp_path / f"core_{CORE_DRIVES_UA[2]}").unlink()
    with pytest.raises(MeasurementError):
        core_sweep(tmp_path)
    write_core_records(tmp_path)
    path = tmp_path / f"core_{CORE_DRIVES_UA[1]}"
    path.write_text(path.read_text().replace("e-", "x-", 5))
    with pytest.raises(MeasurementError):
        core_sweep(tmp_path)
    write_core_records(tmp_path)
    time = uneven_time(stop=15e-9, count=1500)
    write_record(tmp_path / f"core_{CORE_DRIVES_UA[0]}", {"time": time, "vif": np.zeros_like(time),
                                                          "ie": 2e-4 * np.sin(2 * math.pi * 10e9 * time)})
    with pytest.raises(MeasurementError):
        core_sweep(tmp_path)


def test_if_response_of_a_known_record(tmp_path):
    frequency = np.logspace(6, 9, 61)
    impedance = 220 / (1 + 1j * frequency / 450e6)
    write_record(tmp_path / "if_record", {"frequency": frequency, "zr": impedance.real, "zi": impedance.imag})
    assert if_response(tmp_path) == pytest.approx((220.0, 450e6), rel=1e-6)
    write_record(tmp_path / "if_record", {"frequency": frequency, "zr": impedance.real})
    with pytest.raises(MeasurementError):
        if_response(tmp_path)
    (tmp_path / "if_record").write_text("frequency zr zi\n1e6 220 -0.5\n2e6 garbled -1\n3e6 219 -1.5\n")
    with pytest.raises(MeasurementError):
        if_response(tmp_path)


def test_mismatch_header():
    text = mismatch_header(HEADER)
    assert ".lib /kit/models/cornerMOShv.lib mos_tt_mismatch" in text
    assert ".lib /kit/models/cornerHBT.lib hbt_typ_mismatch" in text
    assert ".lib /kit/models/cornerDIO.lib dio_tt\n" in text
    assert ".option seed=1" in text
    assert mismatch_header(text) == text
    with pytest.raises(MeasurementError):
        mismatch_header("* tt\n.option seed=1\n")


BIAS_LOG = """Circuit: ledrix model bench, bias
bias i_lna1 = 1.316100e-04
bias i_lna2 = 1.316100e-04
bias i_cb = 4.606350e-04
bias i_bleed = 9.933000e-05
bias i_lo = 1.316100e-04
"""


def test_bias_currents_of_a_known_log():
    from model import bias_currents
    assert bias_currents(BIAS_LOG) == pytest.approx({"i_lna1": 131.61e-6, "i_lna2": 131.61e-6, "i_cb": 460.635e-6,
                                                     "i_bleed": 99.33e-6, "i_lo": 131.61e-6})


@pytest.mark.parametrize("log", [
    BIAS_LOG.replace("bias i_cb = 4.606350e-04\n", ""),
    BIAS_LOG.replace("4.606350e-04", "garbled"),
    BIAS_LOG.replace("9.933000e-05", "0.000000e+00"),
    BIAS_LOG.replace("9.933000e-05", "1.986600e-04"),
    BIAS_LOG.replace("bias i_lo = 1.316100e-04\n", ""),
    "",
])
def test_missing_garbled_or_implausible_bias_fails(log):
    from model import bias_currents
    with pytest.raises(MeasurementError):
        bias_currents(log)
