from pathlib import Path

import numpy as np
import pytest

import quad_current
from records import uneven_time, write_record
from spectrum import MeasurementError, read_record

LISTING = (Path(__file__).parent / "cases" / "quad_listing.txt").read_text()
SIDE_P = [f"q.xdut.xcore.x{number}.qnpn13g2" for number in (54, 55, 60, 61)]
SIDE_N = [f"q.xdut.xcore.x{number}.qnpn13g2" for number in (66, 67, 68, 69)]
STAGE2_P, STAGE2_N = quad_current.STAGE2
TIME = uneven_time(count=50000)
# ngspice ends the record on tstop exactly, where the scaled sum of steps may fall an ulp short
TIME[-1] = 25e-9
LO_HZ, RF_HZ = 9.9e9, 10e9


def without(text, word):
    return "\n".join(line for line in text.splitlines() if word not in line)


# device search

def test_quad_sides_and_stage2_from_listing():
    sides, stage2 = quad_current.find_devices(LISTING)
    assert sides == {"p": SIDE_P, "n": SIDE_N}
    assert stage2 == [STAGE2_P, STAGE2_N]


def test_sides_follow_connections_not_net_names():
    renamed = LISTING.replace("xdut.xcore.qe_p", "xdut.xcore.a_12_7#").replace("xdut.xcore.qe_n", "xdut.xcore.net3")
    assert quad_current.find_devices(renamed)[0] == {"p": SIDE_P, "n": SIDE_N}


def test_swapped_cb_inputs_swap_the_sides():
    swapped = LISTING.replace("xdut.e_p ", "xdut.e_x ").replace("xdut.e_n ", "xdut.e_p ").replace("xdut.e_x ", "xdut.e_n ")
    assert quad_current.find_devices(swapped)[0] == {"p": SIDE_N, "n": SIDE_P}


def test_listing_without_quad_fails():
    text = "\n".join(line for line in LISTING.splitlines() if " if_p " not in line and " if_n " not in line)
    with pytest.raises(MeasurementError, match="collector"):
        quad_current.find_devices(text)


def test_side_without_devices_fails():
    text = without(LISTING, "xdut.xcore.qe_n xdut.xcore.x6")
    with pytest.raises(MeasurementError, match="side n has no devices"):
        quad_current.find_devices(text)


def test_quad_emitter_without_cb_device_fails():
    with pytest.raises(MeasurementError, match="fed by no cb device"):
        quad_current.find_devices(without(LISTING, "x62.qnpn13g2"))


@pytest.mark.parametrize("device", quad_current.STAGE2)
def test_missing_stage2_device_fails(device):
    with pytest.raises(MeasurementError, match="listing shows no"):
        quad_current.find_devices(without(LISTING, device + " "))


def test_garbled_listing_fails():
    with pytest.raises(MeasurementError):
        quad_current.find_devices(LISTING.replace(" : q.", " q."))


# measurement

def record(p_ma=2.0, n_ma=2.0, stage2_ma=(0.8, 0.8), time=TIME):
    """Quad devices that share each side's current with the lo, and stage 2 carrying the rf sine."""
    share = 0.3 * np.sin(2 * np.pi * LO_HZ * time)
    columns = {"time": time}
    for devices, total in ((SIDE_P, p_ma), (SIDE_N, n_ma)):
        for index, device in enumerate(devices):
            sign = 1 if index % 2 == 0 else -1
            columns[quad_current.column(device)] = (total / 4 + sign * total / 8 * share) * 1e-3
    for device, peak, sign in ((STAGE2_P, stage2_ma[0], 1), (STAGE2_N, stage2_ma[1], -1)):
        columns[quad_current.column(device)] = (1.9 + sign * peak * np.sin(2 * np.pi * RF_HZ * time)) * 1e-3
    return columns


def measure(columns):
    return quad_current.measure({"p": SIDE_P, "n": SIDE_N}, [STAGE2_P, STAGE2_N], columns)


def test_known_answer():
    figures = measure(record())
    assert figures["quad_p"] == pytest.approx(2.0e-3, rel=1e-4)
    assert figures["quad_n"] == pytest.approx(2.0e-3, rel=1e-4)
    assert figures["stage2_peak"] == pytest.approx(0.8e-3, rel=1e-3)
    assert figures["ratio"] == pytest.approx(2.5, rel=1e-3)


def test_known_answer_through_a_written_record(tmp_path):
    write_record(tmp_path / "quad_record", record())
    assert measure(read_record(tmp_path / "quad_record"))["ratio"] == pytest.approx(2.5, rel=1e-3)


@pytest.mark.parametrize("p_ma, n_ma", [(2.0, 2.4), (2.4, 2.0)])
def test_smaller_side_sets_the_ratio(p_ma, n_ma):
    figures = measure(record(p_ma, n_ma))
    assert figures["quad_p"] == pytest.approx(p_ma * 1e-3, rel=1e-4)
    assert figures["quad_n"] == pytest.approx(n_ma * 1e-3, rel=1e-4)
    assert figures["ratio"] == pytest.approx(2.5, rel=1e-3)


@pytest.mark.parametrize("peaks, device", [((0.8, 0.6), STAGE2_P), ((0.6, 0.8), STAGE2_N)])
def test_larger_stage2_peak_is_taken(peaks, device):
    figures = measure(record(stage2_ma=peaks))
    assert figures["stage2_device"] == device
    assert figures["stage2_peak"] == pytest.approx(0.8e-3, rel=1e-3)


def test_downward_swing_counts_as_peak():
    # a half-wave dip: mean 1.9 - 0.8/pi mA, so the dip lies 0.8 (1 - 1/pi) below it and the top 0.8/pi above
    columns = record()
    dip = np.maximum(np.sin(2 * np.pi * RF_HZ * TIME), 0)
    for device in (STAGE2_P, STAGE2_N):
        columns[quad_current.column(device)] = (1.9 - 0.8 * dip) * 1e-3
    assert measure(columns)["stage2_peak"] == pytest.approx(0.8e-3 * (1 - 1 / np.pi), rel=2e-3)


@pytest.mark.parametrize("side, devices", [("p", SIDE_P), ("n", SIDE_N)])
def test_smallest_instant_of_either_side(side, devices):
    columns = record()
    notch = 1.5e-3 * np.exp(-(((TIME - 15e-9) / 20e-12) ** 2))
    columns[quad_current.column(devices[0])] = columns[quad_current.column(devices[0])] - notch
    figures = measure(columns)
    assert figures["quad_min_inst"] == pytest.approx(0.5e-3, abs=0.02e-3)
    assert figures["quad_" + side] < 2e-3
    assert figures["quad_" + {"p": "n", "n": "p"}[side]] == pytest.approx(2.0e-3, rel=1e-4)


def test_start_up_is_outside_the_window():
    columns = record()
    early = np.where(TIME < 4e-9, 5e-3, 0)
    columns[quad_current.column(STAGE2_P)] = columns[quad_current.column(STAGE2_P)] + early
    columns[quad_current.column(SIDE_P[0])] = columns[quad_current.column(SIDE_P[0])] - early
    figures = measure(columns)
    assert figures["stage2_peak"] == pytest.approx(0.8e-3, rel=1e-3)
    assert figures["quad_min_inst"] == pytest.approx(2.0e-3, rel=1e-4)


def test_missing_column_fails():
    columns = record()
    del columns[quad_current.column(SIDE_N[2])]
    with pytest.raises(MeasurementError, match="record has no"):
        measure(columns)


def test_zero_column_fails():
    columns = record()
    columns[quad_current.column(STAGE2_N)] = np.zeros_like(TIME)
    with pytest.raises(MeasurementError, match="zero throughout"):
        measure(columns)


def test_emitter_currents_fail():
    columns = {name: -values if name != "time" else values for name, values in record().items()}
    with pytest.raises(MeasurementError, match="side"):
        measure(columns)


def test_short_record_fails():
    with pytest.raises(MeasurementError, match="window"):
        measure(record(time=uneven_time(stop=20e-9)))


def test_empty_side_fails():
    with pytest.raises(MeasurementError, match="no devices"):
        quad_current.measure({"p": SIDE_P, "n": []}, [STAGE2_P, STAGE2_N], record())


def test_garbled_record_fails(tmp_path):
    write_record(tmp_path / "quad_record", record())
    lines = (tmp_path / "quad_record").read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    (tmp_path / "quad_record").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        read_record(tmp_path / "quad_record")


# deck

def test_deck_saves_collector_currents_and_runs_at_minus_18_dbm(monkeypatch):
    monkeypatch.delenv("SIGNOFF_LO_DBM", raising=False)
    monkeypatch.setenv("SIGNOFF_GAIN_STATE", "0")
    body = quad_current.deck_body([quad_current.column(STAGE2_P)])
    assert f".save @{STAGE2_P}[ic]" in body
    assert f"wrdata quad_record @{STAGE2_P}[ic]" in body
    assert "alterparam rf_dbm = -18" in body
    assert ".options method=gear reltol=1e-3" in body
    assert "tran 2p 25n 0 2p" in body
    assert ".param gain_state=0.0" in body
    assert "lo_dbm" not in body
    assert body.index("fixture_tran.inc") < body.index(".param gain_state")
