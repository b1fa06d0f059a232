"""The gain register's testbench around the model and its reset test, in Icarus."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

from model_run import MODULES

LOGIC = ROOT / "logic" / "ledrix_gain_ctrl.sv"
PARAMS = ROOT / "model" / "ledrix_params_tt.svh"
MODEL = [ROOT / "model" / name for name in MODULES]
BENCH = ROOT / "logic" / "ledrix_gain_ctrl_tb.sv"
RESET_BENCH = ROOT / "logic" / "ledrix_gain_ctrl_reset_tb.sv"
# a whole bench takes seconds, so this only stops a hung simulation
TIMEOUT_S = 600


class BenchError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH (Icarus Verilog runs the logic's benches)")
    return path


def compile_bench(folder, name, top, sources, defines=None):
    """Builds folder/name.vvp; returns its path."""
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"{source}: missing")
    executable = folder / f"{name}.vvp"
    executable.unlink(missing_ok=True)
    command = [tool("iverilog"), "-g2012", "-o", str(executable), "-s", top]
    command += [f'-D{key}="{value}"' for key, value in (defines or {}).items()]
    command += [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    log = result.stdout + result.stderr
    (folder / f"{name}_compile.log").write_text(" ".join(command) + "\n" + log)
    if result.returncode != 0 or re.search(r"error|warning|sorry", log, re.IGNORECASE) or not executable.is_file():
        raise BenchError(f"iverilog failed on {name}, see {folder / (name + '_compile.log')}\n{log.strip()}")
    return executable


def run_bench(executable, folder, name):
    """Runs a compiled bench to its $finish; returns what it printed."""
    command = [tool("vvp"), "-n", str(executable)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S, cwd=folder)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} did not finish in {TIMEOUT_S} s") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(" ".join(command) + "\n" + log)
    if (result.returncode != 0 or re.search(r"^(FATAL|ERROR|VVP error)", log, re.MULTILINE)
            or "$finish called" not in log):
        raise BenchError(f"{name} failed, see {folder / (name + '.log')}")
    return log


def count_of(text, name):
    """The one line `name = N` of a bench's output, N a count."""
    lines = [line for line in text.splitlines() if re.match(rf"^\s*{name}\s*=", line)]
    if len(lines) != 1:
        raise BenchError(f"{len(lines)} lines of {name} in the bench's output, expected one")
    match = re.match(rf"^\s*{name}\s*=\s*(\d+)\s*$", lines[0])
    if not match:
        raise BenchError(f"garbled line: {lines[0].strip()}")
    return int(match.group(1))


def bench_failures(text):
    """Failed checks of the testbench, each also printed on a FAIL line."""
    failures = count_of(text, "failures")
    listed = len(re.findall(r"^FAIL ", text, re.MULTILINE))
    if listed != failures:
        raise BenchError(f"failures = {failures} but {listed} FAIL lines")
    if count_of(text, "checks") == 0:
        raise BenchError("the testbench made no checks")
    return failures


def load_latency(text):
    match = re.search(r"^load to g latency: (\d+) clock edges\s*$", text, re.MULTILINE)
    if not match:
        raise BenchError("the testbench printed no load to g latency")
    return int(match.group(1))


def reset_unknown_outputs(text):
    """Output bits left unknown after reset, each case's first sight of one printed on its own line."""
    unknown = count_of(text, "reset_unknown_outputs")
    listed = len(re.findall(r"^unknown output in case ", text, re.MULTILINE))
    if (unknown == 0) != (listed == 0) or listed > unknown:
        raise BenchError(f"reset_unknown_outputs = {unknown} but {listed} lines of unknown outputs")
    return unknown


def logic_bench(folder, params=PARAMS, logic=LOGIC):
    """Figures of both benches on one logic source and one parameter include."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not Path(params).is_file():
        raise BenchError(f"{params}: missing, the model's parameters for the testbench")
    executable = compile_bench(folder, "gain_ctrl_tb", "ledrix_gain_ctrl_tb", MODEL + [Path(logic), BENCH],
                               {"LEDRIX_PARAMS": Path(params).resolve()})
    text = run_bench(executable, folder, "gain_ctrl_tb")
    figures = {"failures": bench_failures(text), "load_latency_edges": load_latency(text)}
    for line in text.splitlines():
        if line.startswith(("FAIL ", "gain ", "load to g")):
            print(line, file=sys.stderr)

    executable = compile_bench(folder, "gain_ctrl_reset_tb", "ledrix_gain_ctrl_reset_tb", [Path(logic), RESET_BENCH])
    text = run_bench(executable, folder, "gain_ctrl_reset_tb")
    figures["reset_unknown_outputs"] = reset_unknown_outputs(text)
    for line in text.splitlines():
        if line.startswith("unknown output"):
            print(line, file=sys.stderr)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=str(PARAMS), help="the model's parameters as localparam lines")
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR, else build/logic)")
    arguments = parser.parse_args()
    folder = Path(arguments.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    try:
        figures = logic_bench(folder, arguments.params)
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        sys.exit(f"logic: {error}")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
