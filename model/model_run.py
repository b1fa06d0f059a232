"""Compiles the SystemVerilog model with one corner's parameters and runs its records."""

import math
import numbers
import re
import shutil
import subprocess
from pathlib import Path

from spectrum import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("ledrix_noise.sv", "ledrix_lna.sv", "ledrix_mixer.sv", "ledrix_if_load.sv", "ledrix_model.sv",
           "ledrix_model_tb.sv")
TOP = "ledrix_model_tb"
SAMPLES_PER_LO = 20


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise MeasurementError(f"{name} is not on PATH (Icarus Verilog runs the model)")
    return path


def literal(value):
    """A Verilog literal: integers as they are, reals with twelve digits."""
    if isinstance(value, (bool, str)) or value is None:
        raise MeasurementError(f"model parameter {value!r} is not a number")
    if isinstance(value, numbers.Integral):
        return str(int(value))
    value = float(value)
    if not math.isfinite(value):
        raise MeasurementError(f"model parameter {value} is not finite")
    text = f"{value:.12g}"
    return text if any(mark in text for mark in ".e") else text + ".0"


def compile_model(folder, parameters):
    """Builds folder/model.vvp with the top's parameters set; returns its path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = [ROOT / "model" / name for name in SOURCES]
    for source in sources:
        if not source.is_file():
            raise MeasurementError(f"{source}: missing")
    executable = folder / "model.vvp"
    command = [tool("iverilog"), "-g2012", "-o", str(executable), "-s", TOP]
    for name, value in parameters.items():
        command.append(f"-P{TOP}.{name}={literal(value)}")
    command += [str(source) for source in sources]
    executable.unlink(missing_ok=True)
    result = subprocess.run(command, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "model_compile.log").write_text(" ".join(command) + "\n" + log)
    # iverilog can leave an executable with a parameter's default after an invalid value
    if result.returncode != 0 or re.search(r"error|warning", log, re.IGNORECASE) or not executable.is_file():
        raise MeasurementError(f"iverilog failed, see {folder / 'model_compile.log'}")
    return executable


def run_model(executable, folder, name, **plusargs):
    """Runs one record of the model into folder/name; returns the record's path."""
    folder = Path(folder)
    record = folder / name
    command = [tool("vvp"), "-n", str(executable), f"+out={record}"]
    command += [f"+{key}={value if isinstance(value, str) else literal(value)}" for key, value in plusargs.items()]
    result = subprocess.run(command, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(" ".join(command) + "\n" + log)
    if result.returncode != 0 or "FATAL" in log.upper() or "ERROR" in log.upper() or not record.is_file():
        raise MeasurementError(f"model run {name} failed, see {folder / (name + '.log')}")
    return record
