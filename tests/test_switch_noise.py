import math
from pathlib import Path

import numpy as np
import pytest

import noise_post
import switch_noise
from spectrum import MeasurementError

CASES = Path(__file__).parent / "cases"
LISTING = (CASES / "switch_noise_listing.txt").read_text()
CORE_LISTING = (CASES / "noise_core_listing.txt").read_text()
THERMAL = 4 * 1.380649e-23 * 300.15
SWITCH = switch_noise.Switch("n.xdut.xlna.xsw0p.nsg13_hv_nmos", "xdut.xlna.fo_p", "xdut.xlna.sg0p", "xdut.xlna.m0p")


def test_switches_by_name_and_model():
    found = switch_noise.switches(LISTING)
    assert list(found) == ["xsw0n", "xsw0p", "xsw1n", "xsw1p", "xsw2n", "xsw2p", "xsw3n", "xsw3p"]
    assert found["xsw0p"] == SWITCH
    assert found["xsw3n"].drain == "xdut.xlna.fo_n" and found["xsw3n"].source == "xdut.xlna.m3n"


def test_listing_without_switches_fails():
    text = "\n".join(line for line in LISTING.splitlines() if ".xsw" not in line)
    with pytest.raises(MeasurementError):
        switch_noise.switches(text)


def test_switch_listed_twice_fails():
    line = next(line for line in LISTING.splitlines() if "xsw0p.nsg13" in line)
    with pytest.raises(MeasurementError):
        switch_noise.switches(LISTING + line + "\n")


def test_probe_sits_across_drain_and_source():
    body = switch_noise.probe_deck_body({"xsw0p": SWITCH})
    assert "Iprobe_xsw0p xdut.xlna.fo_p xdut.xlna.m0p dc 0 ac 0" in body
    assert "let gds_xsw0p = @n.xdut.xlna.xsw0p.nsg13_hv_nmos[gds]" in body
    assert "set sqrnoise" in body
    assert body.rstrip().endswith(".param gain_state=4")


def test_noise_deck_is_the_bench_deck_restated_at_state_4():
    body = switch_noise.noise_deck_body()
    bench = (Path(switch_noise.ngspice_run.ROOT) / "benches" / "noise.sp").read_text().splitlines()
    assert bench[0] not in body
    assert "\n".join(bench[1:-1]) in body
    assert body.splitlines()[-1] == ".param gain_state=4"
    assert ".end\n" not in body + "\n"


def one_state(power=THERMAL / 250 * 9, channel=None, gds=1 / 250, transfer=3.0, source=1e-20):
    operating = {"gds_xsw0p": gds, "vgs_xsw0p": 1.95}
    powers = {"onoise_rrf_p": source / 2, "onoise_rrf_n": source / 2, f"onoise_{SWITCH.element}": power,
              f"onoise_{SWITCH.element}_idid": power if channel is None else channel}
    return switch_noise.compare({"xsw0p": SWITCH}, operating, {"xsw0p": transfer}, powers, 27)["xsw0p"]


def test_resistor_equivalent_known_answer():
    row = one_state()
    assert row.ron == pytest.approx(250)
    assert row.resistor == pytest.approx(2.4428e-11, rel=1e-4)
    assert row.ratio == pytest.approx(1.0)
    assert row.share == pytest.approx(THERMAL / 250 * 9 / 1e-20)
    assert row.resistor_share == pytest.approx(row.share)
    assert switch_noise.faults({"xsw0p": row}) == []


def test_twice_the_noise_power_is_a_fault():
    row = one_state(power=2 * THERMAL / 250 * 9)
    assert row.ratio == pytest.approx(math.sqrt(2))
    assert "outside" in switch_noise.faults({"xsw0p": row})[0]


def test_negative_noise_is_a_model_fault():
    row = one_state(power=-THERMAL / 250 * 9)
    assert row.ratio == pytest.approx(-1.0)
    assert row.share < 0
    assert "negative" in switch_noise.faults({"xsw0p": row})[0]
    assert "negative" in switch_noise.faults({"xsw0p": one_state(channel=-THERMAL / 250)})[0]


def test_switch_not_on_is_a_fault():
    row = one_state()._replace(vgs=0.4)
    assert "not fully on" in switch_noise.faults({"xsw0p": row})[0]


def test_conductance_transfer_and_source_must_be_positive():
    for settings in ({"gds": 0.0}, {"transfer": 0.0}, {"source": 0.0}, {"gds": float("nan")}):
        with pytest.raises(MeasurementError):
            one_state(**settings)


def test_resistor_switches_swap_each_share():
    rows = {"a": one_state(power=2 * THERMAL / 250 * 9), "b": one_state()}
    swapped = switch_noise.with_resistor_switches(10.0, rows)
    assert swapped == pytest.approx(10.0 - rows["a"].share + rows["a"].resistor_share)


@pytest.mark.parametrize("factors, worse", [({"1": 3.0, "-1": 2.0}, "1"), ({"1": 2.0, "-1": 3.0}, "-1")])
def test_worse_state(factors, worse):
    assert switch_noise.worse_state(factors) == worse


def test_no_state_fails():
    with pytest.raises(MeasurementError):
        switch_noise.worse_state({})


def write_noise(path, values, squared=False):
    lines = [f"onoise_{name} = {value:.12e}" for name, value in values.items()]
    total = sum(values.values()) if squared else math.sqrt(sum(value ** 2 for value in values.values()))
    path.write_text("\n".join(lines + [f"onoise_spectrum = {total:.12e}"]) + "\n")


LABELS = ("xsw0p", "xsw3n")
GDS = 4e-3


def unit_transfer(gds=GDS):
    """Probe transfer at which the resistor equivalent gives unit output power."""
    return 1 / math.sqrt(THERMAL * gds)


def write_case(tmp_path, worse, densities):
    """Noise bench and probe records whose noise factor is that of test_noise plus the switches' shares."""
    noise_folder, probe_folder = tmp_path / "noise", tmp_path / "probe"
    noise_folder.mkdir()
    probe_folder.mkdir()
    found = switch_noise.switches(LISTING)
    listing = "\n".join(line for line in LISTING.splitlines() if any(f".{label}." in line for label in LABELS))
    (noise_folder / "core_listing").write_text(CORE_LISTING + listing + "\n")
    source_at_if = 2 * (2 / math.pi) ** 2 * 1.0 / 2.0 ** 2 * 3.0 ** 2
    write_noise(noise_folder / "noise_if_balanced", {"q.xdut.xcore.xq1a.qnpn13g2": math.sqrt(2 * source_at_if)})
    time = np.linspace(0, 1.5e-9, 3001)
    (noise_folder / "lo_record").write_text(" time vlo\n" + "\n".join(
        f" {t:.6e} {0.5 * math.sin(2 * math.pi * 9.9e9 * t):.6e}" for t in time) + "\n")
    for state in switch_noise.STATES:
        switch_densities = densities if state == worse else {label: 1.0 for label in LABELS}
        rf = {"rrf_p": math.sqrt(0.5), "rrf_n": math.sqrt(0.5),
              "q.xdut.xlna.xq1.qnpn13g2": math.sqrt(3.0) if state == worse else 1.0}
        rf.update({found[label].element: switch_densities[label] for label in LABELS})
        write_noise(noise_folder / f"noise_rf_state{state}", rf)
        write_noise(noise_folder / f"noise_if_state{state}", {"n.xdut.xcore.xrl_p1.nr1": math.sqrt(source_at_if)})
        (noise_folder / f"zq_state{state}").write_text(" frequency zq\n 1e8 3.0\n 1e9 1\n 1e10 2.0\n")

        (probe_folder / f"switch_op_state{state}").write_text(
            "".join(f"gds_{label} = {GDS}\nvgs_{label} = 1.95\n" for label in LABELS))
        for label in LABELS:
            (probe_folder / f"transfer_{label}_state{state}").write_text(f"zt_{label} = {unit_transfer():.12e}\n")
        powers = {"rrf_p": 0.5, "rrf_n": 0.5}
        for label in LABELS:
            powers[found[label].element] = switch_densities[label] ** 2
            powers[found[label].element + "_idid"] = switch_densities[label] ** 2
        write_noise(probe_folder / f"noise_power_state{state}", powers, squared=True)
    return noise_folder, probe_folder, listing


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


@pytest.mark.parametrize("worse", switch_noise.STATES)
def test_main_reports_the_worse_state(tmp_path, capsys, worse):
    noise_folder, probe_folder, listing = write_case(tmp_path, worse, {"xsw0p": 1.1, "xsw3n": 1.0})
    assert switch_noise.main(noise_folder, probe_folder, listing, 27) == []
    figures = printed(capsys)
    assert figures["xsw0p_ratio"] == pytest.approx(1.1, abs=1e-4)
    assert figures["xsw0p_nf_share"] == pytest.approx(1.21, abs=1e-4)
    assert figures["xsw3n_ratio"] == pytest.approx(1.0, abs=1e-4)
    assert figures["xsw0p_ron_ohm"] == pytest.approx(250)
    factor = 1 + 3 + 1 + 2 * noise_post.transition_share(27, 0.5) + 1.21 + 1.0
    assert figures["nf_dsb_db"] == pytest.approx(10 * math.log10(factor), abs=1e-3)
    assert figures["nf_resistor_switches_db"] == pytest.approx(10 * math.log10(factor - 0.21), abs=1e-3)
    assert figures["switch_model_effect_db"] == pytest.approx(10 * math.log10(factor / (factor - 0.21)), abs=1e-3)


def test_main_returns_the_faults(tmp_path, capsys):
    noise_folder, probe_folder, listing = write_case(tmp_path, "1", {"xsw0p": 1.5, "xsw3n": 1.0})
    problems = switch_noise.main(noise_folder, probe_folder, listing, 27)
    assert problems == [f"state 1: xsw0p reads 1.500 of its resistor equivalent, outside 0.9 to 1.25"]


def test_probe_run_that_disagrees_with_the_bench_fails(tmp_path, capsys):
    noise_folder, probe_folder, listing = write_case(tmp_path, "1", {"xsw0p": 1.1, "xsw3n": 1.0})
    path = probe_folder / "noise_power_state1"
    path.write_text(path.read_text().replace("onoise_n.xdut.xlna.xsw0p.nsg13_hv_nmos = 1.21",
                                             "onoise_n.xdut.xlna.xsw0p.nsg13_hv_nmos = 1.44"))
    with pytest.raises(MeasurementError):
        switch_noise.main(noise_folder, probe_folder, listing, 27)


@pytest.mark.parametrize("name, text", [("transfer_xsw3n_state1", None), ("switch_op_state-1", "gds_xsw0p = 4e-3\n"),
                                        ("noise_power_state1", "onoise_spectrum = -nan\n"),
                                        ("transfer_xsw0p_state-1", "zt_xsw0p = garbage\n")])
def test_missing_or_garbled_record_fails(tmp_path, capsys, name, text):
    noise_folder, probe_folder, listing = write_case(tmp_path, "1", {"xsw0p": 1.1, "xsw3n": 1.0})
    if text is None:
        (probe_folder / name).unlink()
    else:
        (probe_folder / name).write_text(text)
    with pytest.raises(MeasurementError):
        switch_noise.main(noise_folder, probe_folder, listing, 27)


def test_nan_in_the_bench_record_fails(tmp_path, capsys):
    noise_folder, probe_folder, listing = write_case(tmp_path, "1", {"xsw0p": 1.1, "xsw3n": 1.0})
    path = noise_folder / "noise_rf_state-1"
    text = path.read_text().splitlines()
    text[-2] = text[-2].split(" = ")[0] + " = -nan"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(MeasurementError):
        switch_noise.main(noise_folder, probe_folder, listing, 27)
