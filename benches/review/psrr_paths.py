"""Each supply-ripple path's share of the differential if ripple.

Every vdd connection of a path's instances is moved onto a node of its own,
fed from the chip's vdd through an ac source, so that one path at a time
carries the ripple. Paths follow block boundaries: splitting a current
mirror would ripple an output against a quiet gate line, which never
happens. The paths' transfers and the remainder add up to the whole-circuit
transfer that the psrr bench reads.
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import ngspice_run
from cg import restated_settings
from psrr_post import worst_rejection_db
from spectrum import MeasurementError, read_record

PATHS = {
    "stage1_loads": ("ledrix", r"x(lpeak_[pn]|rs1)$"),
    "cascode_bias": ("ledrix_lna", r"xrc1$"),
    "stage2_loads": ("ledrix_lna", r"xrla[pn]$"),
    "bleed": ("ledrix_mixer_core", r"x[mrc]_bl"),
    "if_loads": ("ledrix_mixer_core", r"x(rl|cl)_[pn]"),
    "lo_buffer": ("ledrix_lobuf", r"x"),
    "bias": ("ledrix_bias", r"x"),
}
STATES = (1, -1)


def move_supply(netlist, paths=PATHS):
    """Copy of netlist with each path's vdd connections on node vdd_<path>."""
    lines = netlist.splitlines()
    moved = {name: 0 for name in paths}
    subckt = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            subckt = words[1].lower()
            continue
        if keyword == ".ends":
            subckt = None
            continue
        if subckt is None or keyword.startswith(("*", ".", "+")):
            continue
        for name, (owner, pattern) in paths.items():
            if subckt == owner and re.match(pattern, keyword) and "vdd" in (word.lower() for word in words[1:]):
                lines[index] = " ".join([words[0]] + [f"vdd_{name}" if word.lower() == "vdd" else word
                                                      for word in words[1:]])
                moved[name] += 1
                break
    empty = [name for name, count in moved.items() if count == 0]
    if empty:
        raise MeasurementError("no vdd connection found for path " + ", ".join(empty))
    return "\n".join(lines), moved


def moved_fixture(folder, paths=PATHS):
    """The small-signal fixture with the top level's own path lines moved, written into folder."""
    top = (ngspice_run.ROOT / "circuits" / "ledrix.sp").read_text()
    moved_top, moved = move_supply(top, {name: path for name, path in paths.items() if path[0] == "ledrix"})
    fixture = (ngspice_run.ROOT / "benches" / "fixture_ac.inc").read_text()
    if ".include circuits/ledrix.sp" not in fixture:
        raise MeasurementError("fixture_ac.inc no longer includes circuits/ledrix.sp")
    (folder / "top_moved.sp").write_text(moved_top)
    fixture = fixture.replace(".include circuits/ledrix.sp", f".include {folder / 'top_moved.sp'}")
    fixture = fixture.replace(".include benches/", f".include {ngspice_run.ROOT}/benches/")
    (folder / "fixture_moved.inc").write_text(fixture)
    return moved


def deck_body(paths):
    # the fixture's default comes after the header's gain state and would override it
    gain_state = restated_settings().get("gain_state", 0.0)
    sources = "\n".join(f"Vpath_{name} vdd_{name} vdd_chip dc 0 ac {{ac_{name}}}" for name in paths)
    parameters = " ".join(f"ac_{name}=0" for name in paths)
    runs = [("total", "sup_ac")] + [(name, f"ac_{name}") for name in paths]
    steps = []
    for state in STATES:
        for label, parameter in runs:
            steps.append(f"""alterparam lo_state = {state}
alterparam {parameter} = 1
reset
ac dec 20 1e6 200e6
let out_re = real(v(if_p) - v(if_n))
let out_im = imag(v(if_p) - v(if_n))
wrdata path_{label}_state{state} out_re out_im
destroy all
alterparam {parameter} = 0""")
    return f"""
.include fixture_moved.inc
.global {" ".join(f"vdd_{name}" for name in paths)}
.param {parameters}
{sources}
.control
alterparam gain_state = {gain_state:g}
alterparam sup_ac = 0
alterparam r_lo = 1e12
reset
op
let lo_level = v(xdut.xlo.cm)
alterparam lo_cm = $&lo_level
alterparam r_lo = 50
set wr_singlescale
set wr_vecnames
""" + "\n".join(steps) + "\n.endc"


def transfer(folder, label, state):
    record = read_record(folder / f"path_{label}_state{state}")
    if "out_re" not in record or "out_im" not in record:
        raise MeasurementError(f"path_{label}_state{state}: columns missing")
    return record["out_re"] + 1j * record["out_im"]


def main():
    header, netlist, folder = ngspice_run.signoff_environment()
    ngspice_run.write_spiceinit(folder)
    moved = moved_fixture(folder)
    moved_netlist, moved_cells = move_supply(netlist.read_text(),
                                             {name: path for name, path in PATHS.items() if path[0] != "ledrix"})
    moved.update(moved_cells)
    (folder / "cells_moved.spice").write_text(moved_netlist)
    for name, count in moved.items():
        print(f"path {name}: {count} instance lines moved", file=sys.stderr)
    ngspice_run.run(folder, "paths", ngspice_run.deck_text(
        "ledrix supply ripple paths", header, folder / "cells_moved.spice", deck_body(PATHS)))
    transfers = {(label, state): transfer(folder, label, state) for label in ("total",) + tuple(PATHS)
                 for state in STATES}
    for state in STATES:
        transfers["rest", state] = transfers["total", state] - sum(transfers[name, state] for name in PATHS)
    for label in ("total",) + tuple(PATHS) + ("rest",):
        gains = [np.abs(transfers[label, state]) for state in STATES]
        rejection = worst_rejection_db(gains) if max(float(np.max(g)) for g in gains) > 0 else math.inf
        print(f"psrr_path_{label}_db = {rejection:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"psrr_paths: {error}")
