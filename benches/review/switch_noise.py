"""Own noise of the LNA's feedback switches in the lowest gain state, against their on-resistance.

The noise bench's deck runs unchanged at gain state 4, and noise_post reads
its breakdown. A second deck holds the quad the same way and, in each held
state, reads every switch's channel conductance at the operating point, the
transfer from a current probe across its drain and source to the if port at
10 GHz, and the output noise powers with sqrnoise set, so that a negative
power reads as a negative number rather than nan. A resistor of the switch's
on-resistance puts 4kT/Ron of current noise across those nodes, so its
output density is sqrt(4kT/Ron) times the probe transfer.
The device's own noise also holds its substrate network and gate resistance,
so it reads a few per cent above the resistor; the channel part is given too.

The switches are found in the noise deck's expanded listing by instance name
(xsw in the lna) and by model, so a reordered netlist still finds them.
"""

import math
import os
import re
import sys
from collections import namedtuple
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import ngspice_run
import noise_post
from spectrum import MeasurementError, read_values

GAIN_STATE = 4
STATES = ("1", "-1")
BOLTZMANN = 1.380649e-23
LISTED = re.compile(r"^\s*\d+\s*:\s*(n\.(xdut\.xlna\.xsw[^.\s]*)\.\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)",
                    re.MULTILINE)
# a fully-on switch must come out within this band of its resistor equivalent, in density
RATIO_BAND = (0.9, 1.25)
ON_GATE_V = 1.5

Switch = namedtuple("Switch", "element drain gate source")
Row = namedtuple("Row", "ron vgs onoise resistor ratio channel_ratio share resistor_share")


def switches(listing):
    """Feedback switches of the lna by label (xsw0p), from an expanded ngspice listing."""
    found = {}
    for element, path, drain, gate, source, bulk, model in LISTED.findall(listing.lower()):
        if "nmos" not in model:
            continue
        label = path.rsplit(".", 1)[1]
        if label in found:
            raise MeasurementError(f"{label}: listed twice")
        found[label] = Switch(element, drain, gate, source)
    if not found:
        raise MeasurementError("listing shows no lna feedback switch (xsw, nmos)")
    return dict(sorted(found.items()))


def noise_deck_body(gain_state=GAIN_STATE):
    """The noise bench's deck without its title and end, restated at one gain state."""
    lines = (ngspice_run.ROOT / "benches" / "noise.sp").read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    # the fixture's own gain_state follows the header's, so it is set again last
    return "\n".join(body + [f".param gain_state={gain_state}"])


def probe_deck_body(found, gain_state=GAIN_STATE):
    probes = [f"Iprobe_{label} {switch.drain} {switch.source} dc 0 ac 0" for label, switch in found.items()]
    operating = [f"let gds_{label} = @{switch.element}[gds]\n"
                 f"let vgs_{label} = v({switch.gate}) - v({switch.source})" for label, switch in found.items()]
    names = " ".join(f"gds_{label} vgs_{label}" for label in found)
    transfers = [f"""alter @iprobe_{label}[acmag] = 1
ac lin 1 {noise_post.RF_HZ:g} {noise_post.RF_HZ:g}
let zt_{label} = mag(v(if_p) - v(if_n))
set record = "transfer_{label}_state$state"
print zt_{label} > $record
destroy all
alter @iprobe_{label}[acmag] = 0""" for label in found]
    return f"""
.include {ngspice_run.ROOT}/benches/fixture_ac.inc
{chr(10).join(probes)}
.control
alterparam r_lo = 1e12
reset
op
let lo_level = v(xdut.xlo.cm)
alterparam lo_cm = $&lo_level
alterparam r_lo = 50
set sqrnoise
foreach state {" ".join(STATES)}
alterparam lo_state = $state
reset
op
{chr(10).join(operating)}
set record = "switch_op_state$state"
print {names} > $record
destroy all
{chr(10).join(transfers)}
noise v(if_p,if_n) vrf_p lin 1 {noise_post.RF_HZ:g} {noise_post.RF_HZ:g} 1
setplot noise1
set record = "noise_power_state$state"
print all > $record
destroy all
end
.endc
.param gain_state={gain_state}"""


def device_power(powers, element):
    name = f"onoise_{element}"
    if name not in powers:
        raise MeasurementError(f"noise record has no {name}")
    return powers[name]


def compare(found, operating, transfers, powers, temperature_c):
    """Each switch's row against a resistor of its on-resistance, from one held state's records.

    powers are the signed output noise powers (V^2/Hz) of a sqrnoise run.
    """
    source = sum(device_power(powers, name) for name in noise_post.SOURCE)
    if not source > 0:
        raise MeasurementError("no source noise in the 10 GHz run")
    thermal = 4 * BOLTZMANN * (temperature_c + 273.15)
    rows = {}
    for label, switch in found.items():
        conductance = operating[f"gds_{label}"]
        if not conductance > 0:
            raise MeasurementError(f"{label}: channel conductance {conductance:.3e} S")
        transfer = transfers[label]
        if not transfer > 0:
            raise MeasurementError(f"{label}: no transfer from the probe to the if port")
        power = device_power(powers, switch.element)
        channel = device_power(powers, switch.element + "_idid")
        resistor_power = thermal * conductance * transfer ** 2
        rows[label] = Row(ron=1 / conductance, vgs=operating[f"vgs_{label}"],
                          onoise=math.copysign(math.sqrt(abs(power)), power),
                          resistor=math.sqrt(resistor_power),
                          ratio=math.copysign(math.sqrt(abs(power) / resistor_power), power),
                          channel_ratio=math.copysign(math.sqrt(abs(channel) / resistor_power), channel),
                          share=power / source, resistor_share=resistor_power / source)
    return rows


def faults(rows, band=RATIO_BAND, on_gate_v=ON_GATE_V):
    """What is wrong with each switch's row, as sentences; empty when every switch passes."""
    found = []
    for label, row in rows.items():
        if row.vgs < on_gate_v:
            found.append(f"{label} is not fully on (vgs {row.vgs:.3f} V)")
        if row.ratio <= 0 or row.channel_ratio <= 0:
            found.append(f"{label} has negative thermal noise in the model")
        elif not band[0] <= row.ratio <= band[1]:
            found.append(f"{label} reads {row.ratio:.3f} of its resistor equivalent, outside {band[0]} to {band[1]}")
    return found


def with_resistor_switches(noise_factor, rows):
    """Noise factor with each switch's own share swapped for its resistor equivalent's."""
    return noise_factor + sum(row.resistor_share - row.share for row in rows.values())


def worse_state(factors):
    if not factors:
        raise MeasurementError("no held state")
    return max(factors, key=lambda state: factors[state])


def state_rows(folder, found, state, temperature_c):
    folder = Path(folder)
    operating = read_values(folder / f"switch_op_state{state}",
                            [f"{kind}_{label}" for label in found for kind in ("gds", "vgs")])
    transfers = {label: read_values(folder / f"transfer_{label}_state{state}", [f"zt_{label}"])[f"zt_{label}"]
                 for label in found}
    powers = read_values(folder / f"noise_power_state{state}", ["onoise_spectrum"])
    return compare(found, operating, transfers, powers, temperature_c)


def agree_with_bench(rows, found, bench_noise, state):
    """The probe deck's switch noise must be the noise bench's own, same circuit and same analysis."""
    for label, row in rows.items():
        if found[label].element not in bench_noise:
            raise MeasurementError(f"noise bench record of state {state} has no {found[label].element}")
        density = bench_noise[found[label].element]
        if not math.isclose(row.onoise, density, rel_tol=1e-3):
            raise MeasurementError(f"{label}: {row.onoise:.4e} against the noise bench's {density:.4e} V/rtHz")


def report(rows, state, file=sys.stderr):
    print(f"held state {state}, output densities in pV/rtHz at 10 GHz", file=file)
    print(f"  {'switch':8s} {'ron':>8s} {'vgs':>6s} {'own':>8s} {'resistor':>9s} {'ratio':>7s} {'channel':>8s}"
          f" {'share':>7s}", file=file)
    for label, row in rows.items():
        print(f"  {label:8s} {row.ron:8.1f} {row.vgs:6.3f} {row.onoise * 1e12:8.3f} {row.resistor * 1e12:9.3f}"
              f" {row.ratio:7.4f} {row.channel_ratio:8.4f} {row.share:7.4f}", file=file)


def main(noise_folder, probe_folder, listing, temperature_c):
    found = switches(listing)
    factors = {state: sum(shares.values())
               for state, shares in noise_post.state_breakdowns(noise_folder, temperature_c).items()}
    rows = {}
    for state in STATES:
        rows[state] = state_rows(probe_folder, found, state, temperature_c)
        agree_with_bench(rows[state], found, noise_post.read_noise(Path(noise_folder) / f"noise_rf_state{state}"),
                         state)
    state = worse_state(factors)
    report(rows[state], state)

    for label, row in rows[state].items():
        print(f"{label}_ron_ohm = {row.ron:.2f}")
        print(f"{label}_onoise_pv = {row.onoise * 1e12:.4f}")
        print(f"{label}_resistor_pv = {row.resistor * 1e12:.4f}")
        print(f"{label}_ratio = {row.ratio:.4f}")
        print(f"{label}_channel_ratio = {row.channel_ratio:.4f}")
        print(f"{label}_nf_share = {row.share:.5f}")
    factor = factors[state]
    resistor_factor = with_resistor_switches(factor, rows[state])
    print(f"switches_nf_share = {sum(row.share for row in rows[state].values()):.5f}")
    print(f"nf_dsb_db = {10 * math.log10(factor):.4f}")
    print(f"nf_resistor_switches_db = {10 * math.log10(resistor_factor):.4f}")
    print(f"switch_model_effect_db = {10 * math.log10(factor / resistor_factor):.4f}")
    return [f"state {held}: {problem}" for held in STATES for problem in faults(rows[held])]


def run():
    header, netlist, folder = ngspice_run.signoff_environment()
    temperature = os.environ.get("SIGNOFF_TEMP")
    if temperature is None:
        raise MeasurementError("SIGNOFF_TEMP unset")
    gain_state = os.environ.get("SIGNOFF_GAIN_STATE", str(GAIN_STATE))
    if float(gain_state) != GAIN_STATE:
        raise MeasurementError(f"every switch is on in gain state {GAIN_STATE} only, not {gain_state}")

    noise_folder, probe_folder = folder / "noise", folder / "probe"
    for run_folder in (noise_folder, probe_folder):
        run_folder.mkdir(exist_ok=True)
        ngspice_run.write_spiceinit(run_folder)
    ngspice_run.run(noise_folder, "noise", ngspice_run.deck_text(
        "ledrix dsb noise estimate, switch review", header, netlist, noise_deck_body()))
    listing_path = noise_folder / "core_listing"
    if not listing_path.is_file():
        raise MeasurementError(f"{listing_path}: listing missing")
    listing = listing_path.read_text()
    ngspice_run.run(probe_folder, "probe", ngspice_run.deck_text(
        "ledrix lna switch probes", header, netlist, probe_deck_body(switches(listing))))
    return main(noise_folder, probe_folder, listing, float(temperature))


if __name__ == "__main__":
    try:
        problems = run()
    except MeasurementError as error:
        sys.exit(f"switch_noise: {error}")
    if problems:
        sys.exit("switch_noise: " + "; ".join(problems))
