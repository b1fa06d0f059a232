import math

import numpy as np
import pytest

import core_post
from records import uneven_time, write_record
from spectrum import MeasurementError


def core_record(path, transimpedance=130.0, current=0.42e-3, lo_side=0.25):
    time = uneven_time(seed=5)
    rf = 10e9
    lo = rf - 100e6
    write_record(path, {
        "time": time,
        "vif": transimpedance * current * np.cos(2 * math.pi * 100e6 * time + 0.7)
        + 0.02 * np.cos(2 * math.pi * (rf + lo) * time) + 0.01 * np.cos(2 * math.pi * lo * time),
        "irf": 1.9e-3 + current * np.sin(2 * math.pi * rf * time),
        "vlo": 2 * lo_side * np.sin(2 * math.pi * lo * time),
    })


def printed(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_core_post_prints_the_transimpedance(tmp_path, capsys):
    core_record(tmp_path / "core_record")
    core_post.main(tmp_path)
    figures = printed(capsys)
    assert figures["zt_10g_ohm"] == pytest.approx(130.0, rel=0.01)
    assert figures["lo_quad_side_v"] == pytest.approx(0.25, rel=0.01)


def test_core_post_follows_the_source_current(tmp_path, capsys):
    core_record(tmp_path / "core_record", transimpedance=65.0, current=0.84e-3)
    core_post.main(tmp_path)
    assert printed(capsys)["zt_10g_ohm"] == pytest.approx(65.0, rel=0.01)


def test_core_post_fails_without_a_record(tmp_path):
    with pytest.raises(MeasurementError):
        core_post.main(tmp_path)


@pytest.mark.parametrize("text", [
    " time vif irf vlo\n 0 1 1 1\n 1e-9 nonsense 1 1\n 2e-9 1 1 1\n",
    " time vif irf vlo\n 0 1 1 1\n 1e-9 1 1\n 2e-9 1 1 1\n",
    " time vif irf vlo\n 0 1 1 1\n 1e-9 1 1 1\n 2e-9 1 1 1\n",
    " time vif vlo\n 0 1 1\n 1e-9 1 1\n 2e-9 1 1\n",
])
def test_core_post_fails_on_a_garbled_record(tmp_path, text):
    (tmp_path / "core_record").write_text(text)
    with pytest.raises(MeasurementError):
        core_post.main(tmp_path)
