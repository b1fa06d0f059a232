import cmath
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import stability  # noqa: E402


def log_sweep(start, stop, per_decade=200):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


def two_pole(gain, pole1, pole2):
    freqs = log_sweep(1e3, 1e11)
    return freqs, [gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2)) for f in freqs]


def two_pole_margin(gain, pole1, pole2):
    # |T| = 1 is a quadratic in f^2
    a = 1 / (pole1 * pole2) ** 2
    b = 1 / pole1 ** 2 + 1 / pole2 ** 2
    c = 1 - gain ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(crossover / pole1) + math.atan(crossover / pole2)), crossover


def side_model(gain, z_out, z_load):
    """What the simulator reports for one side of a loop: a driver of gain -gain behind
    z_out, the probe, then a load z_load whose voltage is the driver's input."""
    ret_v = 1 / (1 + gain + z_out / z_load)
    drive_v = ret_v - 1
    node_i = 1 / (1 / z_load + (1 + gain) / z_out)
    probe_i = (1 + gain) * node_i / z_out
    return ret_v, drive_v, probe_i


def test_two_pole_margin_by_hand():
    freqs, gains = two_pole(100, 1e6, 1e8)
    expected, crossover = two_pole_margin(100, 1e6, 1e8)
    degrees, freq = stability.phase_margin(freqs, gains)
    assert expected == pytest.approx(52.4, abs=0.2)
    assert degrees == pytest.approx(expected, abs=0.2)
    assert freq == pytest.approx(crossover, rel=0.01)


def test_twice_the_gain_is_seen():
    freqs, gains = two_pole(200, 1e6, 1e8)
    degrees, _ = stability.phase_margin(freqs, gains)
    assert degrees == pytest.approx(two_pole_margin(200, 1e6, 1e8)[0], abs=0.2)
    assert degrees < 45


def test_three_pole_margin_by_hand():
    # |T| = 1 at x = sqrt(gain^(2/3) - 1), margin 180 - 3 atan(x)
    freqs = log_sweep(1e3, 1e11)
    gains = [4 / (1 + 1j * f / 1e8) ** 3 for f in freqs]
    x = math.sqrt(4 ** (2 / 3) - 1)
    expected = 180 - 3 * math.degrees(math.atan(x))
    degrees, freq = stability.phase_margin(freqs, gains)
    assert expected == pytest.approx(27.1, abs=0.1)
    assert degrees == pytest.approx(expected, abs=0.2)
    assert freq == pytest.approx(x * 1e8, rel=0.01)


def test_swapped_sign_is_seen():
    freqs, gains = two_pole(100, 1e6, 1e8)
    degrees, _ = stability.phase_margin(freqs, [-g for g in gains])
    assert degrees == pytest.approx(180 - two_pole_margin(100, 1e6, 1e8)[0], abs=0.2)


def test_worst_crossing_of_a_band_pass_loop():
    # a high-pass zero and three poles: |T| rises through 1, then falls through 1
    freqs = log_sweep(1e3, 1e12)
    gains = [20 * (1j * f / 1e6) / (1 + 1j * f / 1e6) / (1 + 1j * f / 1e9) ** 2 for f in freqs]
    found = stability.crossings(freqs, gains)
    assert len(found) == 2
    degrees, freq = stability.phase_margin(freqs, gains)
    low = 180 - found[0][1]
    high = 180 + found[1][1]
    assert degrees == pytest.approx(min(low, high))
    assert freq == found[1][0]


def test_loop_gain_from_both_injections():
    for gain, z_out, z_load in ((10, 1, 1), (30, 50 - 20j, 200 + 80j), (0.5, 480, 50)):
        expected = gain * z_load / (z_load + z_out)
        ret_v, drive_v, probe_i = side_model(gain, z_out, z_load)
        tv = -drive_v / ret_v
        ti = probe_i / (1 - probe_i)
        assert stability.loop_gain(tv, ti) == pytest.approx(expected)


@pytest.mark.parametrize("sign", [1, -1])
def test_modes_combine_both_sides(sign):
    gain, z_out, z_load = 12, 140 + 30j, 60 - 10j
    expected = gain * z_load / (z_load + z_out)
    ret_v, drive_v, probe_i = side_model(gain, z_out, z_load)
    # the second side is injected with sign, so all its responses carry sign
    result = stability.combine(ret_v, drive_v, sign * ret_v, sign * drive_v,
                               probe_i, sign * probe_i, sign)
    assert result == pytest.approx(expected)
    flipped = stability.combine(ret_v, drive_v, sign * ret_v, sign * drive_v,
                                -probe_i, -sign * probe_i, sign)
    assert abs(flipped - expected) > 0.1 * abs(expected)
    with pytest.raises(stability.StabilityError):
        stability.combine(ret_v, drive_v, sign * ret_v, sign * drive_v,
                          probe_i, sign * probe_i, -sign)


def test_worst_of_two_in_either_order():
    dm = (70.0, 2e9, "dm")
    cm = (50.0, 3e8, "cm")
    assert stability.worst([dm, cm]) == cm
    assert stability.worst([cm, dm]) == cm


def test_loop_gain_below_one_has_the_whole_margin():
    freqs = log_sweep(1e6, 1e9)
    assert stability.phase_margin(freqs, [0.5 + 0j for _ in freqs]) == (180.0, None)
    freqs, gains = two_pole(0.9, 1e6, 1e8)
    assert stability.phase_margin(freqs, gains) == (180.0, None)


def test_loop_gain_far_below_one_fails():
    freqs = log_sweep(1e6, 1e9)
    with pytest.raises(stability.StabilityError):
        stability.phase_margin(freqs, [0.05 + 0j for _ in freqs])


def test_loop_gain_above_one_everywhere_fails():
    freqs = log_sweep(1e6, 1e9)
    with pytest.raises(stability.StabilityError):
        stability.phase_margin(freqs, [2.0 + 0j for _ in freqs])


def test_nan_fails():
    freqs, gains = two_pole(100, 1e6, 1e8)
    gains[10] = complex(float("nan"), 0)
    with pytest.raises(stability.StabilityError):
        stability.phase_margin(freqs, gains)


def test_missing_output_fails(tmp_path):
    with pytest.raises(stability.StabilityError):
        stability.read_wrdata(tmp_path / "absent.txt", 2)


@pytest.mark.parametrize("text", [
    "",
    "1e6 1 0 1e6 2 0\n2e6 garbled 0 2e6 2 0\n",
    "1e6 1 0 1e6 2 0\n2e6 1 0\n",
    "1e6 1 0 1e6 nan 0\n2e6 1 0 2e6 2 0\n",
    "2e6 1 0 2e6 2 0\n1e6 1 0 1e6 2 0\n",
])
def test_garbled_output_fails(tmp_path, text):
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(stability.StabilityError):
        stability.read_wrdata(path, 2)


def test_output_is_read(tmp_path):
    text = " 1.0e6  1.0 -2.0  1.0e6  3.0 4.0\n 2.0e6  0.5 0.0  2.0e6  -1.0 1.0\n"
    path = tmp_path / "out.txt"
    path.write_text(text)
    freqs, (first, second) = stability.read_wrdata(path, 2)
    assert freqs == [1e6, 2e6]
    assert first == [complex(1, -2), complex(0.5, 0)]
    assert second == [complex(3, 4), complex(-1, 1)]


def test_probe_is_inserted_in_the_copy_only():
    netlist = (".subckt ledrix_lna in_p in_n out_p out_n vdd vss ib1 ib2\n"
               "Xrfp n1p fb_p vss rppd w=2u l=3.42u\n"
               "Xcfp fb_p in_p cap_cmim w=37u l=37u\n"
               "Xrfn n1n fb_n vss rppd w=2u l=3.42u\n"
               "Xcfn fb_n\n+ in_n cap_cmim w=37u l=37u\n"
               ".ends ledrix_lna\n")
    probed = stability.probed_netlist(netlist, {"fb_p": (1, 0), "fb_n": (-1, 0)})
    assert "Xcfp fb_p_ret in_p cap_cmim" in probed
    assert "Xcfn fb_n_ret in_n cap_cmim" in probed
    assert "Xrfp n1p fb_p vss" in probed
    assert "Vprobe_fb_n fb_n_ret fb_n dc 0 ac -1" in probed
    assert "Vprobe" not in netlist


def test_missing_break_device_fails():
    netlist = ".subckt ledrix_lna a b\nXrfp n1p fb_p vss rppd\n.ends ledrix_lna\n"
    with pytest.raises(stability.StabilityError):
        stability.probed_netlist(netlist, {"fb_p": (1, 0), "fb_n": (-1, 0)})
