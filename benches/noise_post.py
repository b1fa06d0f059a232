"""DSB noise figure estimate that counts each device once.

Devices ahead of the quad (lna, coils, cb pair, bleed, bias) are read from the
held-quad run at 10 GHz, where their rf-band noise meets the same conversion as
the source's. The if loads are read from the held run at 100 MHz, and the quad
and lo buffer from the balanced run at 100 MHz, weighted by the share of the lo
period the quad spends in transition, which follows from the lo amplitude that
a short transient measures at the quad bases. The source's converted noise at
the if is built from its 10 GHz share and the quad-current transimpedance at
both frequencies, for two sidebands each converted by 2/pi.

The core's devices are sorted by what they connect to in the expanded listing,
not by name, because the extracted core numbers its devices afresh.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from spectrum import MeasurementError, read_record, read_values

SOURCE = ("rrf_p", "rrf_n")
CORE = "xdut.xcore."
IF_NETS = ("if_p", "if_n")
LO_PATH = ("xdut.xlo.", "rlo_p", "rlo_n")
LISTED = re.compile(r"^\s*\d+\s*:\s*[a-z]\.(\S+)\s+(.*)$", re.MULTILINE)
LO_SETTLE_S = 1e-9
RF_HZ = 10e9
IF_HZ = 100e6
BOLTZMANN_OVER_CHARGE = 8.617333262e-5
SIDE_AND_INDEX = re.compile(r"(_[pn])?([0-9]+[ab]?)?$")


def read_noise(path):
    """Per-device output noise densities (V/sqrt(Hz)) from an ngspice 'print all' of a noise plot."""
    values = read_values(path, ("onoise_spectrum",))
    totals = {}
    names = [name for name in values if name.startswith("onoise_") and name != "onoise_spectrum"]
    for name in names:
        part_of_other = any(name != other and name.startswith(other) and name[len(other)] in "_ "
                            for other in names)
        if not part_of_other:
            totals[name[len("onoise_"):]] = values[name]
    total = math.sqrt(sum(value ** 2 for value in totals.values()))
    if not math.isclose(total, values["onoise_spectrum"], rel_tol=0.01):
        raise MeasurementError(f"{path}: device totals give {total:.4e}, the run {values['onoise_spectrum']:.4e}")
    return totals


def instance_path(device):
    """Hierarchical path of a flattened device name, without its element letter."""
    letter, dot, path = device.partition(".")
    return path if dot else device


def core_roles(listing):
    """Role of each core instance in an expanded ngspice listing, from its nets."""
    roles = {}
    for path, rest in LISTED.findall(listing.lower()):
        if not path.startswith(CORE):
            continue
        instance = ".".join(path.split(".")[:3])
        words = rest.split()
        nets = [word[len(CORE):] if word.startswith(CORE) else word for word in words]
        if "npn13g2" in rest:
            collector, emitter = nets[0], nets[2]
            role = "quad" if collector in IF_NETS else "cb_pair" if emitter.startswith("xdut.e_") else "cb_replica"
        elif "res_rppd" in rest:
            role = "if_loads" if nets[0] in IF_NETS or nets[2] in IF_NETS else "resistors"
        elif "hv_pmos" in rest:
            role = "bleed"
        else:
            continue
        if roles.setdefault(instance, role) != role:
            raise MeasurementError(f"{instance}: parts read as {roles[instance]} and {role}")
    for needed in ("quad", "if_loads"):
        if needed not in roles.values():
            raise MeasurementError(f"listing shows no core device in the role {needed}")
    return roles


def prefixes_of(roles, *wanted):
    return tuple(instance + "." for instance, role in roles.items() if role in wanted)


def power_of(noise, prefixes):
    return sum(value ** 2 for device, value in noise.items() if instance_path(device).startswith(prefixes))


def transition_share(temperature_c, lo_differential_amplitude_v):
    """Share of the lo period with the differential lo inside four thermal voltages."""
    thermal = BOLTZMANN_OVER_CHARGE * (temperature_c + 273.15)
    ratio = 4 * thermal / lo_differential_amplitude_v
    if not 0 < ratio < 1:
        raise MeasurementError("lo amplitude too small to switch the quad")
    return 2 / math.pi * math.asin(ratio)


def block_of(device, roles):
    """Block label for the breakdown: the top-level instance, or the core's device role."""
    parts = instance_path(device).split(".")
    if len(parts) < 2 or parts[0] != "xdut":
        return parts[0]
    if parts[1] == "xcore" and len(parts) > 2:
        return "xcore." + roles.get(".".join(parts[:3]), "other")
    return SIDE_AND_INDEX.sub("", parts[1])


def breakdown(rf_noise, if_noise, balanced_noise, quad_z_rf, quad_z_if, share, roles):
    """Each block's share of the noise factor of one held state; every device counted once."""
    source = power_of(rf_noise, SOURCE)
    if not source > 0:
        raise MeasurementError("no source noise in the 10 GHz run")
    if not (quad_z_rf > 0 and quad_z_if > 0):
        raise MeasurementError("quad transimpedance must be positive")
    source_at_if = 2 * (2 / math.pi) ** 2 * source / quad_z_rf ** 2 * quad_z_if ** 2
    if_loads = prefixes_of(roles, "if_loads")
    quad_and_lo = prefixes_of(roles, "quad") + LO_PATH
    converted = if_loads + quad_and_lo
    shares = {}

    def add(device, value):
        block = block_of(device, roles)
        shares[block] = shares.get(block, 0) + value

    for device, value in rf_noise.items():
        if not instance_path(device).startswith(converted):
            add(device, value ** 2 / source)
    for noise, prefixes, weight in ((if_noise, if_loads, 1.0), (balanced_noise, quad_and_lo, share)):
        for device, value in noise.items():
            if instance_path(device).startswith(prefixes):
                add(device, weight * value ** 2 / source_at_if)
    return shares


def noise_factor(*runs):
    return sum(breakdown(*runs).values())


def value_at(record, name, frequency):
    """The column's value at one frequency of an .ac record."""
    if name not in record or "frequency" not in record:
        raise MeasurementError(f"record has no {name} against frequency")
    index = int(np.argmin(np.abs(record["frequency"] - frequency)))
    if not math.isclose(record["frequency"][index], frequency, rel_tol=1e-6):
        raise MeasurementError(f"record has no point at {frequency:.4e} Hz")
    return float(record[name][index])


def lo_amplitude(record):
    """Peak differential lo at the quad bases, from the swing after settling."""
    if "vlo" not in record:
        raise MeasurementError("lo record has no column vlo")
    time = record["time"]
    if time[-1] < LO_SETTLE_S + 0.4e-9:
        raise MeasurementError("lo record is too short")
    swing = record["vlo"][time >= LO_SETTLE_S]
    return float(swing.max() - swing.min()) / 2


def state_breakdowns(folder, temperature_c):
    """Each held state's breakdown from a noise bench run folder, logging the lo level it used."""
    folder = Path(folder)
    listing = folder / "core_listing"
    if not listing.is_file():
        raise MeasurementError(f"{listing}: listing missing")
    roles = core_roles(listing.read_text())
    balanced = read_noise(folder / "noise_if_balanced")
    amplitude = lo_amplitude(read_record(folder / "lo_record"))
    share = transition_share(temperature_c, amplitude)
    print(f"lo at the quad {amplitude:.3f} V peak differential, {share:.3f} of the period in transition",
          file=sys.stderr)
    states = {}
    for state in ("1", "-1"):
        record = read_record(folder / f"zq_state{state}")
        quad_z_if, quad_z_rf = (value_at(record, "zq", hertz) for hertz in (IF_HZ, RF_HZ))
        states[state] = breakdown(read_noise(folder / f"noise_rf_state{state}"),
                                  read_noise(folder / f"noise_if_state{state}"), balanced,
                                  quad_z_rf, quad_z_if, share, roles)
    return states


def dsb_noise_factor(folder, temperature_c):
    """Worse of the two held states' noise factors, from a noise bench run folder."""
    factors = []
    for state, shares in state_breakdowns(folder, temperature_c).items():
        factor = sum(shares.values())
        factors.append(factor)
        print(f"state {state}: noise factor {factor:.3f}", file=sys.stderr)
        for block, value in sorted(shares.items(), key=lambda item: -item[1]):
            print(f"  {block:24s} {value:.3f}", file=sys.stderr)
    return max(factors)


def main(folder, temperature_c):
    print(f"nf_dsb_db = {10 * math.log10(dsb_noise_factor(folder, temperature_c)):.4f}")


if __name__ == "__main__":
    try:
        temperature = os.environ.get("SIGNOFF_TEMP")
        if temperature is None:
            raise MeasurementError("SIGNOFF_TEMP unset")
        main(os.environ.get("SIGNOFF_DIR", "."), float(temperature))
    except MeasurementError as error:
        sys.exit(f"noise: {error}")
