import pytest

import psrr_paths
from spectrum import MeasurementError

TOP = """.subckt ledrix rf_p vdd vss
Xlpeak_p pk_p vdd_s1 ledrix_coil l=0.8n
Xlpeak_n pk_n vdd_s1 ledrix_coil l=0.8n
Xrs1 vdd vdd_s1 vss rppd w=20u l=1.27u
Xcs1 vdd_s1 vss cap_cmim w=73u l=73u m=15
Xcd1 vdd vss cap_cmim w=50u l=50u
.ends ledrix
"""
STAGE1 = {"stage1_loads": psrr_paths.PATHS["stage1_loads"]}


def test_stage1_path_moves_the_filter_resistor_only():
    moved, counts = psrr_paths.move_supply(TOP, STAGE1)
    assert counts == {"stage1_loads": 1}
    assert "Xrs1 vdd_stage1_loads vdd_s1 vss rppd w=20u l=1.27u" in moved.splitlines()
    assert "Xcd1 vdd vss cap_cmim w=50u l=50u" in moved.splitlines()


def test_path_without_supply_fails():
    with pytest.raises(MeasurementError):
        psrr_paths.move_supply(TOP.replace("Xrs1 vdd", "Xrs1 vx"), STAGE1)


@pytest.mark.parametrize("state, line", [(None, "alterparam gain_state = 0"), ("4", "alterparam gain_state = 4")])
def test_gain_state_restated(monkeypatch, state, line):
    if state is None:
        monkeypatch.delenv("SIGNOFF_GAIN_STATE", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_GAIN_STATE", state)
    assert line in psrr_paths.deck_body(STAGE1).splitlines()
