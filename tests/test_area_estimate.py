import subprocess
import sys
from pathlib import Path

import pytest

import area_estimate
from area_estimate import AreaError

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "area_estimate.py"
CASE = Path(__file__).parent / "cases" / "area_netlist.sp"

# amp: npn Nx=3 74.0, rppd 10, pmos 3.3 x 5.24, two 100 um2 mims, packed by 2, and a 0.5 nH coil at the
# 50 um floor, 90 um square with its keep-out; the wire load, the route and the pad model count nothing
AMP_UM2 = 2 * (74.0 + 10 + 3.3 * 5.24 + 200) + 90 ** 2
TOP_LEVEL_UM2 = 2 * 500 + 120 ** 2
PADS_UM2 = 4 * 100 ** 2


def test_known_answer():
    rows = {label: value for label, model, value in area_estimate.estimate([CASE], "chip")}
    assert rows["amp (xamp)"] == pytest.approx(AMP_UM2, rel=1e-3)
    assert rows["amp (xamp2)"] == pytest.approx(2 * AMP_UM2, rel=1e-3)
    assert rows["chip top level"] == pytest.approx(TOP_LEVEL_UM2, rel=1e-3)
    assert sum(rows.values()) == pytest.approx(3 * AMP_UM2 + TOP_LEVEL_UM2 + PADS_UM2, rel=1e-3)


def test_command_prints_the_total():
    result = subprocess.run([sys.executable, SCRIPT, "--top", "chip", CASE], capture_output=True, text=True)
    assert result.returncode == 0
    total = 3 * AMP_UM2 + TOP_LEVEL_UM2 + PADS_UM2
    assert f"total {total:.0f} um2" in " ".join(result.stdout.split())
    assert "not a drawn figure" in result.stdout


def test_front_end_sets_the_core_beside_its_drawn_area():
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0
    assert "ledrix_mixer_core is drawn" in result.stdout


GARBLED = {
    "no length": ("Xc in out cap_cmim w=10u l=10u m=2", "Xc in out cap_cmim w=10u m=2"),
    "unknown device": ("npn13G2 Nx=3", "npn13G3 Nx=3"),
    "bad value": ("w=20u l=25u", "w=20q l=25u"),
    "no ends": (".ends ledrix_wires", ""),
    "ideal element": ("Xw_in in vss cap_cmim w=30u l=30u", "Rload in vss 1k"),
    "stray line": ("+ l=5u", "+ l=5u\nl=5u"),
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_netlist_fails(tmp_path, name):
    old, new = GARBLED[name]
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "garbled.sp"
    path.write_text(text.replace(old, new))
    with pytest.raises(AreaError):
        area_estimate.estimate([path], "chip")
    result = subprocess.run([sys.executable, SCRIPT, "--top", "chip", path], capture_output=True, text=True)
    assert result.returncode != 0


@pytest.mark.parametrize("text", ["", "* only a comment\n"])
def test_empty_netlist_fails(tmp_path, text):
    path = tmp_path / "empty.sp"
    path.write_text(text)
    with pytest.raises(AreaError):
        area_estimate.estimate([path], "chip")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(AreaError):
        area_estimate.estimate([tmp_path / "absent.sp"], "chip")
    result = subprocess.run([sys.executable, SCRIPT, "--top", "chip", tmp_path / "absent.sp"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "netlist missing" in result.stderr


def test_missing_top_fails():
    with pytest.raises(AreaError):
        area_estimate.estimate([CASE], "ledrix")


# a pair counts once at its differential inductance: 2.5 nH is 100 um across, 140 um with its
# keep-out, and the default 0.3 nH sits at the 50 um floor; the bottom-plate estimate counts nothing
PAIR_CASE = Path(__file__).parent / "cases" / "area_pair_netlist.sp"
PAIR_TOP_UM2 = 140 ** 2 + 90 ** 2 + 2 * 500


def test_coil_pair_known_answer():
    rows = {label: value for label, model, value in area_estimate.estimate([PAIR_CASE], "chip")}
    assert rows["chip top level"] == pytest.approx(PAIR_TOP_UM2, rel=1e-3)
