"""Switching quad's current a side against stage 2's peak signal current, from one transient at -18 dBm."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import ngspice_run
from cg import restated_settings
from spectrum import MeasurementError, read_record, window_mean
from vce import npn_terminals

CORE = "q.xdut.xcore."
IF_NETS = ("if_p", "if_n")
# the cb pair's emitters, which stage 2 drives through the coupling capacitors
INPUTS = {"xdut.e_p": "p", "xdut.e_n": "n"}
STAGE2 = ("q.xdut.xlna.xq3p.qnpn13g2", "q.xdut.xlna.xq3n.qnpn13g2")
RF_DBM = -18
# two periods of the 100 MHz if, after start-up
WINDOW = (5e-9, 25e-9)


def find_devices(listing):
    """Quad devices of each side (p, n) and the stage 2 pair, by their connections.

    The extracted core renumbers its devices, so a quad device is an npn13G2
    of the core with its collector on an if net, and its side is the input of
    the cb device whose collector shares its emitter net.
    """
    devices = npn_terminals(listing.lower())
    by_emitter = {}
    for name, collector, emitter in devices:
        if name.startswith(CORE) and collector in IF_NETS:
            by_emitter.setdefault(emitter, []).append(name)
    if not by_emitter:
        raise MeasurementError("listing shows no npn13G2 of the core with its collector on " + " or ".join(IF_NETS))

    feeds = {collector: INPUTS[emitter] for name, collector, emitter in devices
             if name.startswith(CORE) and emitter in INPUTS}
    sides = {"p": [], "n": []}
    for net, names in by_emitter.items():
        if net not in feeds:
            raise MeasurementError(f"quad emitter net {net} is fed by no cb device from " + " or ".join(INPUTS))
        sides[feeds[net]] += names
    for side, names in sides.items():
        if not names:
            raise MeasurementError(f"quad side {side} has no devices")

    listed = {name for name, _, _ in devices}
    missing = [name for name in STAGE2 if name not in listed]
    if missing:
        raise MeasurementError("listing shows no " + ", ".join(missing))
    return {side: sorted(names) for side, names in sides.items()}, list(STAGE2)


def column(device):
    return f"@{device}[ic]"


def current(record, device):
    name = column(device)
    if name not in record:
        raise MeasurementError(f"record has no {name}")
    values = np.asarray(record[name])
    # a vector that ngspice does not fill reads as zero, which would pass for a device cut off
    if not np.any(values):
        raise MeasurementError(f"{name} is zero throughout")
    return values


def in_window(time, values, start, stop):
    """Samples from start to stop, the ends interpolated."""
    if time[0] > start or time[-1] < stop:
        raise MeasurementError(f"record covers {time[0]:.3e} to {time[-1]:.3e} s, window is {start:.3e} to {stop:.3e} s")
    inside = (time > start) & (time < stop)
    return np.concatenate((np.interp([start], time, values), values[inside], np.interp([stop], time, values)))


def measure(sides, stage2, record, window=WINDOW):
    """Quad side currents and stage 2's peak signal current in amperes, and their ratio."""
    if "time" not in record:
        raise MeasurementError("record has no time")
    time = np.asarray(record["time"])
    start, stop = window

    # quad sides
    if sorted(sides) != ["n", "p"]:
        raise MeasurementError("quad sides must be p and n, not " + ", ".join(sorted(sides)))
    means, minimums = {}, {}
    for side, devices in sides.items():
        if not devices:
            raise MeasurementError(f"quad side {side} has no devices")
        total = sum(current(record, device) for device in devices)
        means[side] = window_mean(time, total, start, stop)
        minimums[side] = float(np.min(in_window(time, total, start, stop)))
        if not means[side] > 0:
            raise MeasurementError(f"quad side {side} carries {means[side]:.3e} A into its collectors")

    # stage 2
    if not stage2:
        raise MeasurementError("no stage 2 device")
    peaks = {}
    for device in stage2:
        values = current(record, device)
        mean = window_mean(time, values, start, stop)
        peaks[device] = float(np.max(np.abs(in_window(time, values, start, stop) - mean)))
    stage2_device = max(peaks, key=peaks.get)
    if not peaks[stage2_device] > 0:
        raise MeasurementError("stage 2 carries no signal current")

    return {
        "quad_p": means["p"],
        "quad_n": means["n"],
        "quad_min_inst": min(minimums.values()),
        "stage2_peak": peaks[stage2_device],
        "stage2_device": stage2_device,
        "ratio": min(means.values()) / peaks[stage2_device],
    }


def deck_body(columns):
    lines = [f".include {ngspice_run.ROOT}/benches/fixture_tran.inc"]
    # the fixture's defaults come after the header's run settings and would override them
    lines += [f".param {name}={value}" for name, value in restated_settings().items()]
    saves = " ".join(columns)
    lines += [
        ".options method=gear reltol=1e-3",
        f".save {saves}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"alterparam rf_dbm = {RF_DBM}",
        "reset",
        "tran 2p 25n 0 2p",
        f"wrdata quad_record {saves}",
        ".endc",
    ]
    return "\n".join(lines)


def main():
    header, netlist, folder = ngspice_run.signoff_environment()
    ngspice_run.write_spiceinit(folder)
    listing = ngspice_run.run(folder, "listing", ngspice_run.deck_text(
        "ledrix quad current listing", header, netlist,
        f".include {ngspice_run.ROOT}/benches/fixture_tran.inc\n.control\nop\nlisting expand\n.endc"))
    sides, stage2 = find_devices(listing)
    for side, devices in sides.items():
        print(f"quad side {side}: " + ", ".join(devices), file=sys.stderr)

    columns = [column(device) for devices in sides.values() for device in devices]
    columns += [column(device) for device in stage2]
    ngspice_run.run(folder, "quad", ngspice_run.deck_text(
        f"ledrix quad current at {RF_DBM} dBm", header, netlist, deck_body(columns)))
    figures = measure(sides, stage2, read_record(folder / "quad_record"))

    print(f"largest stage 2 signal current on {figures['stage2_device']}", file=sys.stderr)
    print(f"quad_p_ma = {figures['quad_p'] * 1e3:.4f}")
    print(f"quad_n_ma = {figures['quad_n'] * 1e3:.4f}")
    print(f"quad_min_inst_ma = {figures['quad_min_inst'] * 1e3:.4f}")
    print(f"stage2_peak_ma = {figures['stage2_peak'] * 1e3:.4f}")
    print(f"quad_ratio = {figures['ratio']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"quad_current: {error}")
