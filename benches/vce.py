"""Collector-emitter voltage over a transient at -18 dBm, largest of every npn13G2 and smallest of lna stage 2."""

import os
import re
import sys

import numpy as np

import ngspice_run
from spectrum import MeasurementError, read_record

DEVICE = re.compile(r"^\s*\d+\s*:\s*(q\.\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s+(\S+)", re.MULTILINE)


def npn_terminals(listing):
    """(device, collector, emitter) of each npn13G2 in an expanded ngspice listing."""
    devices = [(name, collector, emitter) for name, collector, _, emitter, model in DEVICE.findall(listing)
               if "npn13g2" in model.lower()]
    if not devices:
        raise MeasurementError("no npn13G2 in the expanded listing")
    return devices


def node_voltage(record, name):
    if name == "0":
        return 0.0
    column = f"v({name})"
    if column not in record:
        raise MeasurementError(f"record has no {column}")
    return np.asarray(record[column])


def worst_vce(devices, record):
    """Largest collector-emitter voltage over the record and the device that has it."""
    worst = None
    for name, collector, emitter in devices:
        peak = float(np.max(node_voltage(record, collector) - node_voltage(record, emitter)))
        if worst is None or peak > worst[0]:
            worst = (peak, name)
    return worst


def lowest_vce(devices, record, names, start=0.0):
    """Smallest collector-emitter voltage from start on among the named devices, and the device."""
    chosen = [device for device in devices if device[0] in names]
    missing = set(names) - {name for name, _, _ in chosen}
    if missing or not chosen:
        raise MeasurementError(f"listing has no {', '.join(sorted(missing)) or 'named device'}")
    if "time" not in record:
        raise MeasurementError("record has no time column")
    settled = np.asarray(record["time"]) >= start
    if not settled.any():
        raise MeasurementError(f"record ends before {start:.3e} s")
    lowest = None
    for name, collector, emitter in chosen:
        swing = node_voltage(record, collector) - node_voltage(record, emitter)
        trough = float(np.min(swing[settled]))
        if lowest is None or trough < lowest[0]:
            lowest = (trough, name)
    return lowest


FIXTURE = f"""
.include {ngspice_run.ROOT}/benches/fixture_tran.inc
.options method=gear reltol=1e-3
"""
# the header's lo drive comes before the fixture's default, so it is restated after it
if "SIGNOFF_LO_DBM" in os.environ:
    FIXTURE += f".param lo_dbm={float(os.environ['SIGNOFF_LO_DBM'])}\n"


# full gain, and the lowest gain, run side by side
GAIN_STATES = (0, 4)

# lna stage 2 transconductor pair, read once the bias has settled from the supply step at 0 s
STAGE2 = {"q.xdut.xlna.xq3p.qnpn13g2", "q.xdut.xlna.xq3n.qnpn13g2"}
STAGE2_SETTLE_S = 5e-9


def main():
    header, netlist, folder = ngspice_run.signoff_environment()
    ngspice_run.write_spiceinit(folder)
    listing = ngspice_run.run(folder, "listing", ngspice_run.deck_text(
        "ledrix vce listing", header, netlist, FIXTURE + ".control\nop\nlisting expand\n.endc"))
    devices = npn_terminals(listing)
    nodes = sorted({node for _, collector, emitter in devices for node in (collector, emitter) if node != "0"})
    saves = " ".join(f"v({node})" for node in nodes)
    runs = []
    for gain in GAIN_STATES:
        run_folder = folder / f"gain{gain}"
        run_folder.mkdir(exist_ok=True)
        ngspice_run.write_spiceinit(run_folder)
        body = FIXTURE + f"""
.save {saves}
.control
set wr_singlescale
set wr_vecnames
alterparam rf_dbm = -18
alterparam gain_state = {gain}
reset
tran 2p 20n 0 2p
wrdata vce_record {saves}
.endc"""
        text = ngspice_run.deck_text(f"ledrix vce at -18 dBm, gain state {gain}", header, netlist, body)
        runs.append((gain, run_folder, ngspice_run.start(run_folder, "vce", text)))
    peaks = []
    troughs = []
    for gain, run_folder, process in runs:
        ngspice_run.finish(run_folder, "vce", process)
        record = read_record(run_folder / "vce_record")
        peak, device = worst_vce(devices, record)
        print(f"gain state {gain}: {len(devices)} npn13G2 devices, largest collector-emitter voltage on {device}",
              file=sys.stderr)
        print(f"vce_gain{gain}_v = {peak:.4f}")
        peaks.append(peak)
        trough, device = lowest_vce(devices, record, STAGE2, STAGE2_SETTLE_S)
        print(f"gain state {gain}: smallest stage 2 collector-emitter voltage on {device}", file=sys.stderr)
        troughs.append((gain, trough))
    print(f"vce_max_v = {max(peaks):.4f}")

    # stage 2 after the existing figures, which keep their order
    for gain, trough in troughs:
        print(f"vce_stage2_gain{gain}_v = {trough:.4f}")
    print(f"vce_stage2_min_v = {min(trough for _, trough in troughs):.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"vce: {error}")
