import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from logic_bench import (LOGIC, BenchError, bench_failures, load_latency, logic_bench, reset_unknown_outputs)
from model_fit import model_gain

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "ledrix_params_case.svh"


def case_values():
    values = {}
    for line in CASE.read_text().splitlines()[1:]:
        match = re.match(r"^localparam (real|integer) (\w+) = (\S+);$", line)
        assert match, line
        values[match.group(2)] = float(match.group(3))
    return values


def faulty_logic(tmp_path, old, new):
    text = LOGIC.read_text()
    assert old in text
    path = tmp_path / "ledrix_gain_ctrl.sv"
    path.write_text(text.replace(old, new))
    return path


def test_case_gains_follow_the_model_equation():
    values = case_values()
    angle = math.pi * 100e6 / values["LO_HZ"]
    samples = int(values["SAMPLES_PER_LO"])
    average = abs(math.sin(angle) / (samples * math.sin(angle / samples)))
    full = model_gain(values["LNA_G1"], values["MIXER_ALPHA"], values["IF_R0"], values["IF_POLE_HZ"], 100e6, samples)
    for state in range(5):
        scale = values.get(f"LNA_STATE_GAIN_{state}", 1.0)
        assert values[f"GAIN_DB_{state}"] == pytest.approx(20 * math.log10(full * scale * average), abs=1e-5)
    assert values["T_SAMPLE"] == pytest.approx(1 / (samples * values["LO_HZ"]), rel=1e-12)


def test_gain_register_passes_both_benches(tmp_path):
    assert logic_bench(tmp_path, CASE) == {"failures": 0, "load_latency_edges": 1, "reset_unknown_outputs": 0}
    log = (tmp_path / "gain_ctrl_tb.log").read_text()
    gains = re.findall(r"^gain .*: (\S+) dB in state (\d), expected (\S+) dB$", log, re.MULTILINE)
    assert {int(state) for _, state, _ in gains} == {0, 1, 2, 3, 4}
    # -30 dBm compresses the case's cubic law by 0.014 dB
    for measured, _, expected in gains:
        assert float(measured) - float(expected) == pytest.approx(-0.014, abs=0.003)


def test_planted_fault_is_counted(tmp_path):
    (tmp_path / "logic").mkdir()
    shutil.copy(LOGIC, tmp_path / "logic")
    patch = ROOT / "tests" / "faults" / "invalid_word_to_g.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    figures = logic_bench(tmp_path / "run", CASE, tmp_path / "logic" / "ledrix_gain_ctrl.sv")
    assert figures["failures"] > 0
    assert figures["reset_unknown_outputs"] == 0


def test_reset_test_counts_an_unreset_flag(tmp_path):
    logic = faulty_logic(tmp_path, "      gain_error <= 1'b0;\n", "")
    figures = logic_bench(tmp_path / "run", CASE, logic)
    # gain_error stays unknown up to the first load, and the four cases with unknown inputs never load
    assert figures["reset_unknown_outputs"] >= 4
    assert figures["failures"] > 0


def test_missing_or_incomplete_parameters_fail(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        logic_bench(tmp_path, tmp_path / "ledrix_params_tt.svh")
    incomplete = tmp_path / "incomplete.svh"
    incomplete.write_text("".join(line + "\n" for line in CASE.read_text().splitlines() if "GAIN_DB_4" not in line))
    with pytest.raises(BenchError, match="iverilog"):
        logic_bench(tmp_path, incomplete)


def test_readers_count_failures():
    text = "checks = 65\nFAIL at 1.0 ns: one\nFAIL at 2.0 ns: two\nfailures = 2\n"
    assert bench_failures(text) == 2
    assert bench_failures("checks = 65\nfailures = 0\n") == 0
    assert load_latency("load to g latency: 1 clock edges\n") == 1
    assert reset_unknown_outputs("reset_unknown_outputs = 0\n") == 0
    unknown = "unknown output in case 2 at 31.0 ns: g xxxx gain_error x\nreset_unknown_outputs = 5\n"
    assert reset_unknown_outputs(unknown) == 5


@pytest.mark.parametrize("text", [
    "checks = 65\n",
    "checks = 65\nfailures = \n",
    "checks = 65\nfailures = 1.5\n",
    "checks = 65\nfailures = -1\n",
    "checks = 65\nfailures = 0\nfailures = 0\n",
    "checks = 65\nFAIL at 1.0 ns: one\nfailures = 0\n",
    "checks = 65\nfailures = 2\nFAIL at 1.0 ns: one\n",
    "failures = 0\n",
    "checks = 0\nfailures = 0\n",
])
def test_missing_or_garbled_failures_fail(text):
    with pytest.raises(BenchError):
        bench_failures(text)


@pytest.mark.parametrize("text", [
    "",
    "reset_unknown_outputs = x\n",
    "reset_unknown_outputs = 3\n",
    "unknown output in case 2 at 31.0 ns: g xxxx gain_error x\nreset_unknown_outputs = 0\n",
])
def test_missing_or_garbled_unknown_outputs_fail(text):
    with pytest.raises(BenchError):
        reset_unknown_outputs(text)


def test_missing_latency_fails():
    with pytest.raises(BenchError):
        load_latency("load to g latency: clock edges\n")


def test_lo_without_whole_periods_stops_the_testbench(tmp_path):
    params = tmp_path / "params.svh"
    params.write_text(CASE.read_text().replace("LO_HZ = 9.9e9;", "LO_HZ = 9.87e9;"))
    assert "9.87e9" in params.read_text()
    with pytest.raises(BenchError, match="gain_ctrl_tb failed"):
        logic_bench(tmp_path, params)
