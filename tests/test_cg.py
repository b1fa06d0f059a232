import math
from pathlib import Path

import numpy as np
import pytest

import cg
import p1db
from records import uneven_time, write_record
from spectrum import MeasurementError

SOURCE_V = 0.0283


def write_gain_record(folder, run, gain_db):
    time = uneven_time()
    rf = run.rf_ghz * 1e9
    output = SOURCE_V / 2 * 10 ** (gain_db / 20)
    path = cg.record_path(folder, run)
    path.parent.mkdir(parents=True)
    write_record(path, {
        "time": time,
        "vif": output * np.cos(2 * math.pi * 100e6 * time) + 0.01 * np.cos(2 * math.pi * (2 * rf - 100e6) * time),
        "voc": SOURCE_V * np.sin(2 * math.pi * rf * time),
    })


def test_deck_sets_the_band_and_each_setting_before_the_runs_include(monkeypatch):
    monkeypatch.delenv("SIGNOFF_LO_DBM", raising=False)
    monkeypatch.delenv("SIGNOFF_GAIN_STATE", raising=False)
    body = cg.deck_body(cg.Run("strong", 18, {"rf_dbm": -20, "lo_dbm": 3}))
    lines = body.splitlines()
    assert "set cg_ghz = ( 18 )" in lines
    assert lines.index("alterparam rf_dbm = -20") < lines.index(".endc")
    assert lines.index("alterparam lo_dbm = 3") < lines.index(".endc")
    assert lines[-1].endswith("/benches/cg_run.inc")
    assert "lo_dbm" not in cg.deck_body(cg.RUNS[0])


def test_deck_restates_the_lo_drive_of_the_run(monkeypatch):
    monkeypatch.setenv("SIGNOFF_LO_DBM", "-3")
    assert "alterparam lo_dbm = -3.0" in cg.deck_body(cg.RUNS[1]).splitlines()
    assert "alterparam lo_dbm = 3" in cg.deck_body(cg.Run("own", 10, {"lo_dbm": 3})).splitlines()


def test_each_run_has_its_own_folder_and_drive():
    for runs in (cg.RUNS, p1db.RUNS):
        assert len({run.name for run in runs}) == len(runs)
    assert [run.rf_ghz for run in cg.RUNS] == [6, 10, 18]
    bodies = [cg.deck_body(run) for run in p1db.RUNS]
    for rf_dbm, body in zip(p1db.AMPLITUDES_DBM, bodies):
        assert "set cg_ghz = ( 10 )" in body
        assert f"alterparam rf_dbm = {rf_dbm}" in body.splitlines()
    assert cg.record_path(Path("p1db"), p1db.RUNS[0]) == Path("p1db/drive_-30dbm/cg_10")


def test_figures_from_known_records(tmp_path, monkeypatch, capsys):
    for run, gain in zip(cg.RUNS, (8.0, 10.0, 12.5)):
        write_gain_record(tmp_path, run, gain)
    monkeypatch.setattr(cg, "run_side_by_side", lambda title, runs: cg.gains_db(tmp_path, runs))
    cg.main()
    printed = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    assert [name for name, _ in printed] == ["cg_10g_db", "cg_6g_delta_db", "cg_18g_delta_db"]
    figures = {name: float(value) for name, value in printed}
    assert figures["cg_10g_db"] == pytest.approx(10.0, abs=0.05)
    assert figures["cg_6g_delta_db"] == pytest.approx(-2.0, abs=0.05)
    assert figures["cg_18g_delta_db"] == pytest.approx(2.5, abs=0.05)


def test_gains_follow_the_run_names(tmp_path):
    for run, gain in zip(p1db.RUNS, (11.0, 10.5, 9.0, 7.0, 5.5)):
        write_gain_record(tmp_path, run, gain)
    gains = cg.gains_db(tmp_path, p1db.RUNS[::-1])
    assert list(gains) == [run.name for run in p1db.RUNS[::-1]]
    assert gains["drive_-30dbm"] == pytest.approx(11.0, abs=0.05)
    assert gains["drive_-12dbm"] == pytest.approx(7.0, abs=0.05)
    assert gains["drive_-8dbm"] == pytest.approx(5.5, abs=0.05)


def test_a_missing_record_fails(tmp_path):
    for run in cg.RUNS[:2]:
        write_gain_record(tmp_path, run, 10.0)
    with pytest.raises(MeasurementError):
        cg.gains_db(tmp_path, cg.RUNS)


def test_runs_need_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasurementError):
        cg.run_side_by_side("ledrix conversion gain", cg.RUNS)


def test_gain_state_is_restated(monkeypatch):
    monkeypatch.delenv("SIGNOFF_LO_DBM", raising=False)
    monkeypatch.setenv("SIGNOFF_GAIN_STATE", "4")
    assert "alterparam gain_state = 4.0" in cg.deck_body(cg.RUNS[1]).splitlines()
    assert "alterparam gain_state = 0" in cg.deck_body(cg.Run("own", 10, {"gain_state": 0})).splitlines()
