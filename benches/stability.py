#!/usr/bin/env python3
"""Phase margin of the LNA stage 1 feedback loop by double injection."""

import cmath
import math
import os
import re
import sys
from pathlib import Path

import ngspice_run
from spectrum import MeasurementError

CELL = "ledrix_lna"

# break point per side: node, and the device on the side that returns to the input
BREAKS = (("fb_p", "xcfp"), ("fb_n", "xcfn"))

# full gain, and the lowest gain, where cross steering leaves the common-mode loop at its full gain
GAIN_STATES = (0, 4)

# below this peak loop gain the probes are taken to be outside the loop
LEAST_LOOP_GAIN = 0.1

FREQ_START = 1e5
FREQ_STOP = 200e9
POINTS_PER_DECADE = 50

# a floating dc source between the lo pins holds each quad pair steered one way
TOP_LOAD = """
.include TOP_NETLIST
.include GAIN_DRIVE
Vdd vdd 0 dc {vdd}
Rsp sp 0 50
Rsn sn 0 50
Csp sp rf_p 10p
Csn sn rf_n 10p
Vlo lo_p lo_n dc 0.3
Rif if_p if_n 1k
Cifp if_p 0 1p
Cifn if_n 0 1p
Xtop rf_p rf_n lo_p lo_n if_p if_n g0 g1 g2 g3 vdd_logic vdd 0 ledrix
"""


class StabilityError(Exception):
    pass


def loop_gain(tv, ti):
    """Middlebrook's combination of the voltage and current injection ratios."""
    return (tv * ti - 1) / (tv + ti + 2)


def crossings(freqs, gains):
    """Unity-gain crossings of a loop gain, each as (frequency, phase in degrees)."""
    result = []
    mags = [abs(g) for g in gains]
    phases = unwrap([math.degrees(cmath.phase(g)) for g in gains])
    for i in range(len(freqs) - 1):
        m0, m1 = mags[i], mags[i + 1]
        if (m0 - 1) * (m1 - 1) > 0 or m0 == m1:
            continue
        x = (math.log(m0)) / (math.log(m0) - math.log(m1))
        f = math.exp(math.log(freqs[i]) + x * (math.log(freqs[i + 1]) - math.log(freqs[i])))
        result.append((f, phases[i] + x * (phases[i + 1] - phases[i])))
    return result


def unwrap(phases):
    out = [phases[0]]
    for p in phases[1:]:
        step = p - out[-1]
        step -= 360 * round(step / 360)
        out.append(out[-1] + step)
    return out


def phase_margin(freqs, gains):
    """Smallest margin over every unity crossing, as (degrees, frequency)."""
    if len(freqs) != len(gains) or len(freqs) < 2:
        raise StabilityError("loop gain has too few points")
    for g in gains:
        if not (math.isfinite(g.real) and math.isfinite(g.imag)):
            raise StabilityError("loop gain is not finite")
    found = crossings(freqs, gains)
    if not found:
        # a loop whose gain stays below 1 cannot oscillate, so its margin is the whole 180 degrees;
        # one far below 1 means the probes are not in the loop
        peak = max(abs(g) for g in gains)
        if peak < LEAST_LOOP_GAIN:
            raise StabilityError(f"loop gain peaks at {peak:.3g}, so the probes are not in the loop")
        if peak < 1:
            return 180.0, None
        raise StabilityError("loop gain never crosses unity")
    margins = []
    for f, phase in found:
        wrapped = (phase + 180) % 360 - 180
        margins.append((180 - abs(wrapped), f))
    return min(margins)


def worst(margins):
    """The smaller of several (degrees, frequency, label) margins."""
    if not margins:
        raise StabilityError("no margin to compare")
    return min(margins, key=lambda m: m[0])


def read_wrdata(path, vectors):
    """Complex columns of an ngspice wrdata file: frequencies and one list per vector."""
    path = Path(path)
    if not path.is_file():
        raise StabilityError(f"missing simulation output {path}")
    freqs = []
    columns = [[] for _ in range(vectors)]
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        try:
            values = [float(v) for v in line.split()]
        except ValueError:
            raise StabilityError(f"unreadable line in {path}: {line.strip()[:60]}")
        if len(values) != 3 * vectors:
            raise StabilityError(f"expected {3 * vectors} columns in {path}, got {len(values)}")
        if any(not math.isfinite(v) for v in values):
            raise StabilityError(f"non-finite value in {path}")
        freqs.append(values[0])
        for k in range(vectors):
            columns[k].append(complex(values[3 * k + 1], values[3 * k + 2]))
    if len(freqs) < 2:
        raise StabilityError(f"no data in {path}")
    if any(b <= a for a, b in zip(freqs, freqs[1:])):
        raise StabilityError(f"frequencies not increasing in {path}")
    return freqs, columns


def subckt_span(lines, name):
    start = end = None
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            start = i
        elif start is not None and words and words[0].lower() == ".ends":
            end = i
            break
    if start is None or end is None:
        raise StabilityError(f"subcircuit {name} not found in the netlist")
    return start, end


def joined(lines):
    """Netlist lines with '+' continuations folded in."""
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def probed_netlist(text, injections):
    """A copy of the netlist with probe sources at every break.

    Only the copy carries the probes, so the product netlist stays as drawn.
    injections maps each break node to its (voltage, current) ac magnitudes.
    """
    lines = joined(text.splitlines())
    start, end = subckt_span(lines, CELL)
    body = lines[start + 1:end]
    for node, device in BREAKS:
        moved = False
        for i, line in enumerate(body):
            words = line.split()
            if words and words[0].lower() == device:
                nodes = [k for k, w in enumerate(words) if w.lower() == node]
                if len(nodes) != 1:
                    raise StabilityError(f"{device} does not touch {node} once")
                words[nodes[0]] = node + "_ret"
                body[i] = " ".join(words)
                moved = True
        if not moved:
            raise StabilityError(f"device {device} not found in {CELL}")
        vac, iac = injections[node]
        body.append(f"Vprobe_{node} {node}_ret {node} dc 0 ac {vac}")
        body.append(f"Iprobe_{node} 0 {node}_ret dc 0 ac {iac}")
    return "\n".join(lines[:start + 1] + body + lines[end:]) + "\n"


def lna_path(root):
    top = (root / "circuits" / "ledrix.sp").read_text()
    match = re.search(r"^\s*(x\S+)\s[^\n]*\bledrix_lna\b", top, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise StabilityError("no ledrix_lna instance in circuits/ledrix.sp")
    return "xtop." + match.group(1).lower()


def load_text(root):
    return (TOP_LOAD.replace("TOP_NETLIST", str(root / "circuits" / "ledrix.sp"))
            .replace("GAIN_DRIVE", str(root / "benches" / "gain_drive.inc")))


def run_case(directory, header, netlist, path, name, injections, inject_current, gain):
    probed = directory / f"{name}_cells.spice"
    probed.write_text(probed_netlist(netlist, injections))
    out = directory / f"{name}.txt"
    if out.exists():
        out.unlink()
    if inject_current:
        vectors = " ".join(f"i(v.{path}.vprobe_{node})" for node, _ in BREAKS)
    else:
        vectors = " ".join(f"v({path}.{node}_ret) v({path}.{node})" for node, _ in BREAKS)
    load = load_text(Path.cwd())
    deck = (
        f"stability {name}\n"
        f".include {header}\n"
        f".include {probed}\n"
        f"{load}\n"
        ".control\n"
        f"alterparam gain_state = {gain}\n"
        "reset\n"
        f"ac dec {POINTS_PER_DECADE} {FREQ_START:g} {FREQ_STOP:g}\n"
        f"wrdata {out} {vectors}\n"
        ".endc\n"
        ".end\n")
    try:
        ngspice_run.run(directory, name, deck)
    except MeasurementError as failure:
        raise StabilityError(str(failure)) from None
    return read_wrdata(out, len(BREAKS) if inject_current else 2 * len(BREAKS))


def measure(directory, header, netlist, path, mode, gain):
    """Loop gain of one mode in one gain state, the sides injected in phase (cm) or in antiphase (dm)."""
    sign = 1 if mode == "cm" else -1
    (p, _), (n, _) = BREAKS
    freqs, v = run_case(directory, header, netlist, path, f"gain{gain}_{mode}_v",
                        {p: (1, 0), n: (sign, 0)}, False, gain)
    freqs_i, i = run_case(directory, header, netlist, path, f"gain{gain}_{mode}_i",
                          {p: (0, 1), n: (0, sign)}, True, gain)
    if len(freqs_i) != len(freqs) or any(abs(a - b) > 1e-6 * a for a, b in zip(freqs, freqs_i)):
        raise StabilityError(f"{mode}: the two runs have different frequencies")
    return freqs, [combine(*values, sign) for values in zip(*v, *i)]


def combine(ret_p, drive_p, ret_n, drive_n, probe_p, probe_n, sign):
    """Loop gain at one frequency from both runs of one mode.

    ret and drive are the node voltages on either side of the probe source in the
    voltage run, probe the source currents (ngspice's sign, from ret to drive) in
    the current run, where each side's injected current is 1 and sign.
    """
    try:
        tv = -(drive_p + sign * drive_n) / (ret_p + sign * ret_n)
        into_load = (1 - probe_p) + sign * (sign - probe_n)
        from_driver = -(probe_p + sign * probe_n)
        ti = -from_driver / into_load
        return loop_gain(tv, ti)
    except ZeroDivisionError:
        raise StabilityError("a probe reading is zero, so the mode was not excited")


def main():
    try:
        netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        directory = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"stability: {missing} is not set", file=sys.stderr)
        return 2
    root = Path.cwd()
    try:
        netlist = netlist_path.read_text()
        ngspice_run.write_spiceinit(directory)
        path = lna_path(root)
        margins = []
        for gain in GAIN_STATES:
            for mode in ("dm", "cm"):
                freqs, gains = measure(directory, header, netlist, path, mode, gain)
                degrees, freq = phase_margin(freqs, gains)
                peak = max(abs(g) for g in gains)
                where = "no unity crossing" if freq is None else f"at {freq / 1e6:.4g} MHz"
                print(f"gain state {gain}, {mode}: margin {degrees:.1f} deg {where}, peak loop gain {peak:.2f}")
                margins.append((degrees, freq, f"gain{gain}_{mode}"))
        degrees = worst(margins)[0]
    except (OSError, StabilityError, MeasurementError) as failure:
        print(f"stability: {failure}", file=sys.stderr)
        return 1
    for margin, _, label in margins:
        print(f"lna_pm_{label}_deg = {margin:.2f}")
    print(f"lna_pm_deg = {degrees:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
