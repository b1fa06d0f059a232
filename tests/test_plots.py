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
