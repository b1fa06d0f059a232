import pytest

import plots


def test_noise_groups_join_the_sides_and_lump_small_shares():
    shares = {"rrf_p": 0.5, "rrf_n": 0.5, "xlna": 1.2, "xcore.quad": 1.3, "xle": 0.02, "xcd": 0.01, "xbias": 0.0}
    groups = dict(plots.noise_groups(shares))
    assert groups["source"] == pytest.approx(1.0)
    assert groups["quad"] == pytest.approx(1.3)
    assert groups["other"] == pytest.approx(0.03)
    assert "emitter coils" not in groups
    assert sum(groups.values()) == pytest.approx(sum(shares.values()))
    assert list(groups)[-1] == "quad"


def write_steps_log(path, gains):
    lines = ["Circuit: ledrix lna gain steps"]
    lines += [f"lna_gain{state}_db = {gain}" for state, gain in gains.items()]
    path.write_text("\n".join(lines) + "\n")


def test_state_gains_in_state_order(tmp_path):
    write_steps_log(tmp_path / "run.log", {4: -13.5, 1: -3.3, 3: -10.0, 2: -6.7})
    assert plots.state_gains(tmp_path / "run.log") == [0.0, -3.3, -6.7, -10.0, -13.5]


@pytest.mark.parametrize("gains", [{1: -3.3, 2: -6.7, 3: -10.0}, {1: -3.3, 2: -6.7, 3: -10.0, 4: "nan-ish"}])
def test_missing_or_garbled_state_fails(tmp_path, gains):
    write_steps_log(tmp_path / "run.log", gains)
    with pytest.raises(plots.MeasurementError):
        plots.state_gains(tmp_path / "run.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(plots.MeasurementError):
        plots.state_gains(tmp_path / "run.log")
