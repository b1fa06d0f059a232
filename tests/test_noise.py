import math
from pathlib import Path

import numpy as np
import pytest

import noise_post
from spectrum import MeasurementError

SIDEBANDS = 2 * (2 / math.pi) ** 2


ROLES = {"xdut.xcore.xrl_p1": "if_loads", "xdut.xcore.xq1a": "quad", "xdut.xcore.x7": "bleed"}


def known_runs():
    """A case whose noise factor is 4: source 1, lna 1, loads 1, quad 1."""
    rf = {"rrf_p": math.sqrt(0.5), "rrf_n": math.sqrt(0.5), "q.xdut.xlna.xq1.qnpn13g2": 1.0,
          "n.xdut.xcore.xrl_p1.nr1": 5.0, "q.xdut.xcore.xq1a.qnpn13g2": 7.0, "n.xdut.xlo.xm1.nsg13_hv_nmos": 3.0}
    source_at_if = SIDEBANDS * 1.0 / 2.0 ** 2 * 3.0 ** 2
    intermediate = {"n.xdut.xcore.xrl_p1.nr1": math.sqrt(source_at_if), "q.xdut.xlna.xq1.qnpn13g2": 9.0}
    balanced = {"q.xdut.xcore.xq1a.qnpn13g2": math.sqrt(2 * source_at_if), "n.xdut.xcore.xrl_p1.nr1": 4.0}
    return rf, intermediate, balanced, 2.0, 3.0, 0.5, ROLES


def test_known_answer_counts_each_device_once():
    assert noise_post.noise_factor(*known_runs()) == pytest.approx(4.0)


def test_each_block_share():
    shares = noise_post.breakdown(*known_runs())
    assert shares["rrf_p"] + shares["rrf_n"] == pytest.approx(1.0)
    assert shares["xlna"] == pytest.approx(1.0)
    assert shares["xcore.if_loads"] == pytest.approx(1.0)
    assert shares["xcore.quad"] == pytest.approx(1.0)


def test_swapped_transimpedances_move_the_answer():
    rf, intermediate, balanced, z_rf, z_if, share, roles = known_runs()
    assert noise_post.noise_factor(rf, intermediate, balanced, z_if, z_rf, share, roles) != pytest.approx(4.0, rel=0.05)


def test_roles_decide_which_run_counts():
    rf, intermediate, balanced, z_rf, z_if, share, roles = known_runs()
    swapped = {"xdut.xcore.xrl_p1": "quad", "xdut.xcore.xq1a": "if_loads"}
    assert noise_post.noise_factor(rf, intermediate, balanced, z_rf, z_if, share, swapped) != pytest.approx(4.0, rel=0.05)


CORE_LISTING = (Path(__file__).parent / "cases" / "noise_core_listing.txt").read_text()


def test_core_roles_from_nets_not_names():
    assert noise_post.core_roles(CORE_LISTING) == {
        "xdut.xcore.xq1a": "quad", "xdut.xcore.x54": "quad", "xdut.xcore.xcb_p1": "cb_pair",
        "xdut.xcore.xcb_rep1": "cb_replica", "xdut.xcore.xrl_p1": "if_loads", "xdut.xcore.x0": "if_loads",
        "xdut.xcore.xr_cb": "resistors", "xdut.xcore.xm_bl_p": "bleed"}


@pytest.mark.parametrize("dropped", ["qnpn13g2 if_", "vdd_chip 0 if_"])
def test_core_roles_need_quad_and_loads(dropped):
    text = "\n".join(line for line in CORE_LISTING.splitlines() if dropped not in line)
    with pytest.raises(MeasurementError):
        noise_post.core_roles(text)


def test_transition_share():
    thermal = 8.617333262e-5 * 300.15
    assert noise_post.transition_share(27, 0.4) == pytest.approx(2 / math.pi * math.asin(4 * thermal / 0.4))
    assert noise_post.transition_share(27, 0.8) < noise_post.transition_share(27, 0.4)
    with pytest.raises(MeasurementError):
        noise_post.transition_share(27, 0.02)


def test_lo_amplitude_from_the_settled_swing():
    time = np.linspace(0, 1.5e-9, 3001)
    swing = 0.5 * np.sin(2 * math.pi * 9.9e9 * time) + 0.1
    swing[time < 0.5e-9] *= 3
    assert noise_post.lo_amplitude({"time": time, "vlo": swing}) == pytest.approx(0.5, rel=1e-3)
    with pytest.raises(MeasurementError):
        noise_post.lo_amplitude({"time": time[:1000], "vlo": swing[:1000]})
    with pytest.raises(MeasurementError):
        noise_post.lo_amplitude({"time": time})


LISTING = (Path(__file__).parent / "cases" / "noise_print_all.txt").read_text()


def test_read_noise_keeps_device_totals(tmp_path):
    path = tmp_path / "noise"
    path.write_text(LISTING)
    assert noise_post.read_noise(path) == {"q.xdut.xcore.xcb_p1.qnpn13g2": 3e-9, "n.xdut.xcore.xrl_p1.nr1": 4e-9,
                                           "rrf_p": 0.0}


def test_read_noise_rejects_totals_that_do_not_add_up(tmp_path):
    path = tmp_path / "noise"
    path.write_text(LISTING.replace("onoise_spectrum = 5.0e-09", "onoise_spectrum = 7.0e-09"))
    with pytest.raises(MeasurementError):
        noise_post.read_noise(path)


@pytest.mark.parametrize("text", ["onoise_spectrum = nan-ish\n", "garbage line\nonoise_spectrum = 1e-9\n", ""])
def test_read_noise_rejects_garbled_records(tmp_path, text):
    path = tmp_path / "noise"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        noise_post.read_noise(path)


def test_read_noise_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        noise_post.read_noise(tmp_path / "absent")


def test_main_without_listing_fails(tmp_path):
    with pytest.raises(MeasurementError):
        noise_post.main(tmp_path, 27)


def write_noise(path, values):
    total = math.sqrt(sum(value ** 2 for value in values.values()))
    lines = [f"onoise_{name} = {value:.12e}" for name, value in values.items()]
    path.write_text("\n".join(lines + [f"onoise_spectrum = {total:.12e}"]) + "\n")


@pytest.mark.parametrize("worse", ["1", "-1"])
def test_main_takes_the_worse_state(tmp_path, capsys, worse):
    rf, intermediate, balanced, z_rf, z_if, share, roles = known_runs()
    write_noise(tmp_path / "noise_if_balanced", balanced)
    (tmp_path / "core_listing").write_text(CORE_LISTING)
    for state in ("1", "-1"):
        state_rf = dict(rf)
        if state == worse:
            state_rf["q.xdut.xlna.xq1.qnpn13g2"] = math.sqrt(3.0)
        write_noise(tmp_path / f"noise_rf_state{state}", state_rf)
        write_noise(tmp_path / f"noise_if_state{state}", intermediate)
        (tmp_path / f"zq_state{state}").write_text(f" frequency zq\n 1e8 {z_if}\n 1e9 1\n 1e10 {z_rf}\n")
    time = np.linspace(0, 1.5e-9, 3001)
    (tmp_path / "lo_record").write_text(" time vlo\n" + "\n".join(
        f" {t:.6e} {0.5 * math.sin(2 * math.pi * 9.9e9 * t):.6e}" for t in time) + "\n")
    thermal_share = noise_post.transition_share(27, 0.5)
    noise_post.main(tmp_path, 27)
    expected = 1 + 3 + 1 + 2 * thermal_share
    printed = capsys.readouterr().out.strip()
    assert printed.startswith("nf_dsb_db = ")
    assert float(printed.split(" = ")[1]) == pytest.approx(10 * math.log10(expected), abs=1e-3)
