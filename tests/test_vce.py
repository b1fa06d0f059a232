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
