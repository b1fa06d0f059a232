import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import gain_change_rf_post as post
from records import uneven_time, write_record
from spectrum import MeasurementError

SOURCE_V = 0.0283
CHANGE_S = 30.3e-9
LOGIC_V = 1.2


def columns(before_db, after_db, change=CHANGE_S, stop=70e-9, bits=post.BITS):
    time = uneven_time(stop=stop, count=60000)
    amplitude = np.where(time < change, 10 ** (before_db / 20), 10 ** (after_db / 20)) * SOURCE_V / 2
    record = {
        "time": time,
        "vif": amplitude * np.cos(2 * math.pi * 100e6 * time) + 0.002 * np.cos(2 * math.pi * 19.9e9 * time),
        "voc": SOURCE_V * np.sin(2 * math.pi * 10e9 * time),
    }
    for name in bits:
        record[name] = LOGIC_V * np.clip((time - change) / 50e-12 + 0.5, 0, 1)
    return record


def figures(text):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in text.splitlines())}


def test_gains_either_side_of_a_falling_gain(tmp_path, capsys):
    write_record(tmp_path / "gain_change_rf", columns(12.0, -1.5))
    post.main(tmp_path)
    values = figures(capsys.readouterr().out)
    assert values["change_ns"] == pytest.approx(30.3, abs=0.01)
    assert values["cg_before_db"] == pytest.approx(12.0, abs=0.02)
    assert values["cg_after_db"] == pytest.approx(-1.5, abs=0.02)
    assert values["cg_change_db"] == pytest.approx(-13.5, abs=0.03)
    assert [values[f"cg_after_period{number}_db"] for number in (1, 2, 3)] == pytest.approx([-1.5] * 3, abs=0.02)
    assert "cg_after_period4_db" not in values


def test_gains_either_side_of_a_rising_gain(tmp_path, capsys):
    write_record(tmp_path / "gain_change_rf", columns(-1.5, 12.0))
    post.main(tmp_path)
    values = figures(capsys.readouterr().out)
    assert values["cg_before_db"] == pytest.approx(-1.5, abs=0.02)
    assert values["cg_after_db"] == pytest.approx(12.0, abs=0.02)
    assert values["cg_change_db"] == pytest.approx(13.5, abs=0.03)


def test_change_time_is_the_last_bit():
    record = columns(12.0, -1.5)
    record["g3"] = LOGIC_V * np.clip((record["time"] - 31.3e-9) / 50e-12 + 0.5, 0, 1)
    assert post.gains(record)["change"] == pytest.approx(31.3e-9, abs=5e-12)


def test_bit_that_stays_low_fails():
    record = columns(12.0, -1.5)
    record["g1"] = np.zeros_like(record["time"])
    with pytest.raises(MeasurementError, match="g1"):
        post.gains(record)


def test_bit_that_glitches_fails():
    record = columns(12.0, -1.5)
    record["g2"] = record["g2"] + LOGIC_V * ((record["time"] > 10e-9) & (record["time"] < 11e-9))
    with pytest.raises(MeasurementError, match="g2"):
        post.gains(record)


def test_change_inside_a_window_fails():
    with pytest.raises(MeasurementError, match="before"):
        post.gains(columns(12.0, -1.5, change=20e-9))
    with pytest.raises(MeasurementError, match="after"):
        post.gains(columns(12.0, -1.5, change=40e-9))


def test_missing_column_fails():
    with pytest.raises(MeasurementError, match="g3"):
        post.gains(columns(12.0, -1.5, bits=("g0", "g1", "g2")))


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "gain_change_rf"
    write_record(path, columns(12.0, -1.5))
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match=":101"):
        post.main(tmp_path)


def test_script_without_its_record_exits_nonzero(tmp_path):
    script = Path(post.__file__)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    environment["PYTHONPATH"] = os.pathsep.join([str(script.parent.parent), environment.get("PYTHONPATH", "")])
    result = subprocess.run([sys.executable, str(script)], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "record missing" in result.stderr
    assert result.stdout == ""
