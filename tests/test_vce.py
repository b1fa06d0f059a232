from pathlib import Path

import numpy as np
import pytest

import vce
from spectrum import MeasurementError

LISTING = (Path(__file__).parent / "cases" / "vce_listing.txt").read_text()


def test_terminals_from_listing():
    assert vce.npn_terminals(LISTING) == [
        ("q.xdut.xcore.xcb_p1.qnpn13g2", "xdut.xcore.qe_p", "xdut.e_p"),
        ("q.xdut.xlo.xq1.qnpn13g2", "xdut.xlo.c1", "0"),
        ("q.xdut.xlna.xq3p.qnpn13g2", "xdut.lna_p", "xdut.xlna.e3p"),
        ("q.xdut.xlna.xq3n.qnpn13g2", "xdut.lna_n", "xdut.xlna.e3n"),
    ]


def test_no_device_fails():
    with pytest.raises(MeasurementError):
        vce.npn_terminals("   797 : n.xdut.xcore.xrl_p1.nr1 vdd if_p 0 dt res_rppd\n")


RECORD = {
    "time": np.array([0.0, 1e-9, 2e-9]),
    "v(xdut.xcore.qe_p)": np.array([0.8, 1.4, 0.9]),
    "v(xdut.e_p)": np.array([0.05, 0.05, 0.05]),
    "v(xdut.xlo.c1)": np.array([1.2, 1.0, 1.6]),
}
DEVICES = [("cb", "xdut.xcore.qe_p", "xdut.e_p"), ("lo", "xdut.xlo.c1", "0")]


@pytest.mark.parametrize("devices", [DEVICES, DEVICES[::-1]])
def test_worst_device_in_either_order(devices):
    peak, device = vce.worst_vce(devices, RECORD)
    assert device == "lo"
    assert peak == pytest.approx(1.6)


def test_emitter_above_collector_reads_negative():
    peak, _ = vce.worst_vce([("flipped", "xdut.e_p", "xdut.xcore.qe_p")], RECORD)
    assert peak == pytest.approx(-0.75)


def test_missing_node_fails():
    with pytest.raises(MeasurementError):
        vce.worst_vce([("cb", "xdut.xcore.qe_n", "xdut.e_p")], RECORD)


def stage2_record(low, high):
    """Stage 2 side `low` dips to 0.6 V, side `high` to 0.7 V, and the lo device to 0.2 V."""
    return {
        **RECORD,
        "v(xdut.xlo.c1)": np.array([0.3, 0.2, 0.4]),
        f"v(xdut.lna_{low})": np.array([2.1, 1.7, 1.9]),
        f"v(xdut.xlna.e3{low})": np.array([0.9, 1.1, 0.8]),
        f"v(xdut.lna_{high})": np.array([2.0, 2.2, 1.6]),
        f"v(xdut.xlna.e3{high})": np.array([0.8, 0.7, 0.9]),
    }


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("low, high", [("p", "n"), ("n", "p")])
def test_stage2_lowest_in_either_order(order, low, high):
    devices = vce.npn_terminals(LISTING)[::order]
    trough, device = vce.lowest_vce(devices, stage2_record(low, high), vce.STAGE2)
    assert device == f"q.xdut.xlna.xq3{low}.qnpn13g2"
    assert trough == pytest.approx(0.6)


def test_stage2_emitter_above_collector_reads_negative():
    devices = [(name, emitter, collector) for name, collector, emitter in vce.npn_terminals(LISTING)]
    trough, _ = vce.lowest_vce(devices, stage2_record("p", "n"), vce.STAGE2)
    assert trough == pytest.approx(-1.5)


@pytest.mark.parametrize("side", ["p", "n"])
@pytest.mark.parametrize("kept", [0, 60])
def test_stage2_device_missing_or_cut_short_fails(side, kept):
    listing = "\n".join(line[:kept] if f"xq3{side}." in line else line for line in LISTING.splitlines())
    with pytest.raises(MeasurementError):
        vce.lowest_vce(vce.npn_terminals(listing), stage2_record("p", "n"), vce.STAGE2)


@pytest.mark.parametrize("column", ["v(xdut.lna_n)", "v(xdut.xlna.e3p)"])
def test_stage2_missing_node_fails(column):
    record = stage2_record("p", "n")
    del record[column]
    with pytest.raises(MeasurementError):
        vce.lowest_vce(vce.npn_terminals(LISTING), record, vce.STAGE2)


def test_stage2_dip_before_settling_is_left_out():
    # the 0.6 v dip sits at 1 ns, so from 2 ns on the smallest is 0.7 v on side n
    trough, device = vce.lowest_vce(vce.npn_terminals(LISTING), stage2_record("p", "n"), vce.STAGE2, 2e-9)
    assert device == "q.xdut.xlna.xq3n.qnpn13g2"
    assert trough == pytest.approx(0.7)


def test_stage2_record_ending_before_settling_fails():
    with pytest.raises(MeasurementError):
        vce.lowest_vce(vce.npn_terminals(LISTING), stage2_record("p", "n"), vce.STAGE2, 5e-9)
