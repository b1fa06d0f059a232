import numpy as np
import pytest

import bleed_headroom_post
from records import write_record
from spectrum import MeasurementError


def characteristic(knee, current=100e-6, early_per_v=0.01, count=231):
    """Sink current that follows an Early slope above the knee and falls off below it."""
    vce = np.linspace(0.02, 1.17, count)
    line = current * (1 + early_per_v * vce)
    return vce, line * (1 - np.exp(-(vce / knee) ** 2 * 4))


def one_percent_point(knee):
    return knee * np.sqrt(np.log(100) / 4)


def sweep_record(path, vce, current):
    # the sweep runs down in vce, as the deck writes it
    write_record(path, {"v-sweep": -vce[::-1], "vce": vce[::-1], "ic": current[::-1]})


@pytest.mark.parametrize("knee", [0.05, 0.1])
def test_saturation_is_the_one_percent_drop(knee):
    vce, current = characteristic(knee)
    assert bleed_headroom_post.saturation_vce(vce, current) == pytest.approx(one_percent_point(knee), abs=1e-3)


def test_early_slope_alone_is_not_saturation():
    vce, current = characteristic(0.05, early_per_v=0.05)
    assert bleed_headroom_post.saturation_vce(vce, current) == pytest.approx(one_percent_point(0.05), abs=1e-3)


def test_saturation_does_not_depend_on_sweep_order():
    vce, current = characteristic(0.1)
    forward = bleed_headroom_post.saturation_vce(vce, current)
    assert bleed_headroom_post.saturation_vce(vce[::-1], current[::-1]) == forward


def test_sweep_that_never_saturates_fails():
    vce = np.linspace(0.3, 1.17, 100)
    with pytest.raises(MeasurementError):
        bleed_headroom_post.saturation_vce(vce, 100e-6 * (1 + 0.01 * vce))


def test_sink_without_current_fails():
    vce = np.linspace(0.02, 1.17, 100)
    with pytest.raises(MeasurementError):
        bleed_headroom_post.saturation_vce(vce, np.zeros_like(vce))


def test_main_prints_the_room(tmp_path, capsys):
    vce, current = characteristic(0.1)
    sweep_record(tmp_path / "sink_sweep", vce, current)
    (tmp_path / "sink_op").write_text("bleed_line = 3.0e-01\nsink_vce = 2.6e-01\n")
    bleed_headroom_post.main(tmp_path)
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    saturation = one_percent_point(0.1)
    assert figures["bleed_line_v"] == pytest.approx(0.3)
    assert figures["sink_vce_sat_v"] == pytest.approx(saturation, abs=1e-3)
    assert figures["sink_room_v"] == pytest.approx(0.26 - saturation, abs=1e-3)


def test_main_fails_without_the_operating_point(tmp_path):
    vce, current = characteristic(0.1)
    sweep_record(tmp_path / "sink_sweep", vce, current)
    with pytest.raises(MeasurementError):
        bleed_headroom_post.main(tmp_path)


@pytest.mark.parametrize("text", [
    "bleed_line = 3.0e-01\n",
    "bleed_line = 3.0e-01\nsink_vce = nonsense\n",
    "bleed_line 3.0e-01\nsink_vce = 2.6e-01\n",
])
def test_main_fails_on_a_garbled_operating_point(tmp_path, text):
    vce, current = characteristic(0.1)
    sweep_record(tmp_path / "sink_sweep", vce, current)
    (tmp_path / "sink_op").write_text(text)
    with pytest.raises(MeasurementError):
        bleed_headroom_post.main(tmp_path)


def test_main_fails_without_a_current_column(tmp_path):
    vce, current = characteristic(0.1)
    write_record(tmp_path / "sink_sweep", {"v-sweep": -vce[::-1], "vce": vce[::-1]})
    (tmp_path / "sink_op").write_text("bleed_line = 3.0e-01\nsink_vce = 2.6e-01\n")
    with pytest.raises(MeasurementError):
        bleed_headroom_post.main(tmp_path)
