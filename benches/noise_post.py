"""DSB noise figure estimate that counts each device once.

Devices ahead of the quad (lna, coils, cb pair, bleed, bias) are read from the
held-quad run at 10 GHz, where their rf-band noise meets the same conversion as
the source's. The if loads are read from the held run at 100 MHz, and the quad
and lo buffer from the balanced run at 100 MHz, weighted by the share of the lo
period the quad spends in transition. The source's converted noise at the if is
built from its 10 GHz share and the quad-current transimpedance at both
frequencies, for two sidebands each converted by 2/pi.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from spectrum import MeasurementError, read_record

SOURCE = ("rrf_p", "rrf_n")
IF_LOADS = ("xdut.xcore.xrl_",)
QUAD_AND_LO = ("xdut.xcore.xq", "xdut.xlo.", "rlo_p", "rlo_n")
LO_SIDE_AMPLITUDE_V = 0.2
BOLTZMANN_OVER_CHARGE = 8.617333262e-5
SIDE_AND_INDEX = re.compile(r"(_[pn])?([0-9]+[ab]?)?$")


def read_noise(path):
    """Per-device output noise densities (V/sqrt(Hz)) from an ngspice 'print all' of a noise plot."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: noise record missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, separator, value = line.partition(" = ")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unreadable line") from None
        if not separator:
            raise MeasurementError(f"{path}:{number}: unreadable line")
    if "onoise_spectrum" not in values:
        raise MeasurementError(f"{path}: no onoise_spectrum")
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


def power_of(noise, prefixes):
    return sum(value ** 2 for device, value in noise.items() if instance_path(device).startswith(prefixes))


def transition_share(temperature_c, lo_side_amplitude_v=LO_SIDE_AMPLITUDE_V):
    """Share of the lo period with the differential lo inside four thermal voltages."""
    thermal = BOLTZMANN_OVER_CHARGE * (temperature_c + 273.15)
    ratio = 4 * thermal / (2 * lo_side_amplitude_v)
    if not 0 < ratio < 1:
        raise MeasurementError("lo amplitude too small to switch the quad")
    return 2 / math.pi * math.asin(ratio)


def block_of(device):
    """Block label for the breakdown: the top-level instance, or the core's device group."""
    parts = instance_path(device).split(".")
    if len(parts) < 2 or parts[0] != "xdut":
        return parts[0]
    if parts[1] == "xcore" and len(parts) > 2:
        return "xcore." + SIDE_AND_INDEX.sub("", parts[2])
    return SIDE_AND_INDEX.sub("", parts[1])


def breakdown(rf_noise, if_noise, balanced_noise, quad_z_rf, quad_z_if, share):
    """Each block's share of the noise factor of one held state; every device counted once."""
    source = power_of(rf_noise, SOURCE)
    if not source > 0:
        raise MeasurementError("no source noise in the 10 GHz run")
    if not (quad_z_rf > 0 and quad_z_if > 0):
        raise MeasurementError("quad transimpedance must be positive")
    source_at_if = 2 * (2 / math.pi) ** 2 * source / quad_z_rf ** 2 * quad_z_if ** 2
    converted = IF_LOADS + QUAD_AND_LO
    shares = {}

    def add(device, value):
        shares[block_of(device)] = shares.get(block_of(device), 0) + value

    for device, value in rf_noise.items():
        if not instance_path(device).startswith(converted):
            add(device, value ** 2 / source)
    for noise, prefixes, weight in ((if_noise, IF_LOADS, 1.0), (balanced_noise, QUAD_AND_LO, share)):
        for device, value in noise.items():
            if instance_path(device).startswith(prefixes):
                add(device, weight * value ** 2 / source_at_if)
    return shares


def noise_factor(*runs):
    return sum(breakdown(*runs).values())


def main(folder, temperature_c):
    folder = Path(folder)
    balanced = read_noise(folder / "noise_if_balanced")
    share = transition_share(temperature_c)
    factors = []
    for state in ("1", "-1"):
        record = read_record(folder / f"zq_state{state}")
        if "zq" not in record or len(record["zq"]) != 2:
            raise MeasurementError(f"zq_state{state}: expected zq at two frequencies")
        frequency = record["frequency"]
        quad_z_if, quad_z_rf = (float(record["zq"][np.argmin(frequency)]), float(record["zq"][np.argmax(frequency)]))
        runs = (read_noise(folder / f"noise_rf_state{state}"), read_noise(folder / f"noise_if_state{state}"), balanced,
                quad_z_rf, quad_z_if, share)
        factor = noise_factor(*runs)
        factors.append(factor)
        print(f"state {state}: noise factor {factor:.3f}", file=sys.stderr)
        for block, value in sorted(breakdown(*runs).items(), key=lambda item: -item[1]):
            print(f"  {block:24s} {value:.3f}", file=sys.stderr)
    print(f"nf_dsb_db = {10 * math.log10(max(factors)):.4f}")


if __name__ == "__main__":
    try:
        temperature = os.environ.get("SIGNOFF_TEMP")
        if temperature is None:
            raise MeasurementError("SIGNOFF_TEMP unset")
        main(os.environ.get("SIGNOFF_DIR", "."), float(temperature))
    except MeasurementError as error:
        sys.exit(f"noise: {error}")
