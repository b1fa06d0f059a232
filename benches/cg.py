"""Conversion gain at 6, 10 and 18 GHz from three whole-circuit transients run side by side."""

import os
import sys
from collections import namedtuple

import ngspice_run
from cg_post import conversion_gain_db, print_figures
from spectrum import MeasurementError

# a transient of cg_run.inc in its own folder, with more alterparam settings by name
Run = namedtuple("Run", "name rf_ghz settings")

# run settings that signoff's --at may give and the fixture sets again
RESTATED = ("lo_dbm", "gain_state")

RUNS = tuple(Run(f"{ghz}ghz", ghz, {}) for ghz in (6, 10, 18))


def restated_settings():
    """The run settings that signoff's --at gave, which a deck must set again after the fixture."""
    return {name: float(os.environ[f"SIGNOFF_{name.upper()}"]) for name in RESTATED
            if f"SIGNOFF_{name.upper()}" in os.environ}


def deck_body(run):
    settings = dict(run.settings)
    # the fixture's defaults come after the header's run settings and would override them
    for name, value in restated_settings().items():
        settings.setdefault(name, value)
    lines = [".control", f"set cg_ghz = ( {run.rf_ghz:g} )"]
    lines += [f"alterparam {name} = {value}" for name, value in settings.items()]
    lines += [".endc", f".include {ngspice_run.ROOT}/benches/cg_run.inc"]
    return "\n".join(lines)


def record_path(folder, run):
    return folder / run.name / f"cg_{run.rf_ghz:g}"


def gains_db(folder, runs):
    """Each run's conversion gain in dB, by run name."""
    return {run.name: conversion_gain_db(record_path(folder, run), run.rf_ghz * 1e9) for run in runs}


def run_side_by_side(title, runs):
    """Starts every run at once, one ngspice thread each, and returns gains_db of the finished runs."""
    header, netlist, folder = ngspice_run.signoff_environment()
    started = []
    for run in runs:
        run_folder = folder / run.name
        run_folder.mkdir(exist_ok=True)
        ngspice_run.write_spiceinit(run_folder)
        text = ngspice_run.deck_text(f"{title}, {run.name}", header, netlist, deck_body(run))
        started.append((run_folder, run.name, ngspice_run.start(run_folder, run.name, text)))

    # kill the other runs when one fails, since their records would be thrown away
    try:
        for run_folder, name, process in started:
            ngspice_run.finish(run_folder, name, process)
    finally:
        for _, _, process in started:
            if process.poll() is None:
                process.kill()
    return gains_db(folder, runs)


def main():
    gains = run_side_by_side("ledrix conversion gain", RUNS)
    print_figures({run.rf_ghz: gains[run.name] for run in RUNS})


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"cg: {error}")
