"""Runs ngspice decks that a command bench writes, one thread each."""

import os
import re
import subprocess
from pathlib import Path

from spectrum import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
FATAL = re.compile(r"^\s*(error|fatal)\b|timestep too small", re.IGNORECASE | re.MULTILINE)


def signoff_environment():
    """Header, netlist and run folder that signoff hands a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError("not started by signoff: " + ", ".join(missing) + " unset")
    header, netlist, folder = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise MeasurementError(f"{path}: missing")
    folder.mkdir(parents=True, exist_ok=True)
    return header, netlist, folder


def write_spiceinit(folder):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MeasurementError("PDK_ROOT is unset")
    osdi_folder = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in OSDI:
        if not (osdi_folder / name).is_file():
            raise MeasurementError(f"{osdi_folder / name}: missing")
        lines.append(f"osdi {osdi_folder / name}")
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def deck_text(title, header, netlist, body):
    return "\n".join([title, f".include {header}", f".include {netlist}", body, ".end", ""])


def start(folder, name, text):
    """Writes folder/name.sp and starts ngspice on it; returns the process."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)


def finish(folder, name, process):
    """Waits for ngspice; signoff's own bench limit bounds the time."""
    code = process.wait()
    log = (Path(folder) / f"{name}.log").read_text(errors="replace")
    match = FATAL.search(log)
    if code != 0 or match:
        reason = match.group(0).strip() if match else f"exit {code}"
        raise MeasurementError(f"{name}: ngspice failed ({reason}), see {Path(folder) / (name + '.log')}")
    return log


def run(folder, name, text):
    return finish(folder, name, start(folder, name, text))
