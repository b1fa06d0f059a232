"""Area estimate of the front end from the device sizes in its netlists.

Every figure printed is an estimate, not a drawn area. Devices are summed at
their footprints and the sum is multiplied by the packing factor for spacing,
guard rings and routing. Coils and pads are added at their own footprints,
which include their keep-out, so they are not packed again.
"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# device footprints are doubled for spacing, taps, guard rings and wiring
PACKING = 2.0

# MIM and rppd count w times l; npn13G2 and MOS follow the bounding boxes of the kit's npn13G2 and pmosHV PCells
NPN_UM2 = 47.6
NPN_PER_NX_UM2 = 13.2
MOS_FINGER_PITCH_UM = 0.38
MOS_EXTRA_LENGTH_UM = 1.54
MOS_EXTRA_WIDTH_UM = 1.24

# coils as octagonal spirals on the top metals, where a 5 nH coil of four turns is about 200 um across
COIL_DIAMETER_UM_PER_NH = 40.0
COIL_MIN_DIAMETER_UM = 50.0
COIL_KEEPOUT_UM = 20.0

# one pad a port of the top level, an 80 um pad at 100 um pitch
PAD_PITCH_UM = 100.0

# drawn blocks at signoff's area figure (signoff run signoff/ledrix_mixer_core.toml), to set beside the estimate
DRAWN_UM2 = {"ledrix_mixer_core": 30258.0}

# coil models and the inductance that sizes each; a coupled pair is one structure, sized by its
# differential inductance
COILS = {"ledrix_coil": "l", "ledrix_coil_pair": "l_dm"}
# estimated route and pad loads of the benches, which are not drawn as devices
LOAD_MODELS = ("ledrix_wires", "ledrix_pads")
# estimated wire loads and mim bottom plates of the blocks not yet drawn
WIRE_LOAD_PREFIX = ("xw_", "xp_")

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?")


class AreaError(Exception):
    pass


def value_of(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise AreaError(f"{where}: cannot read the value {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def logical_lines(path):
    """Lines without comments, continuations joined, in lower case, each with its first line number."""
    lines = []
    for number, text in enumerate(path.read_text().lower().splitlines(), start=1):
        text = text.split("$")[0].split(";")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise AreaError(f"{path}:{number}: continuation without a line")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        else:
            lines.append((number, text))
    return lines


def parameters(words, where):
    values = {}
    for word in words:
        key, separator, value = word.partition("=")
        if not (key and separator and value):
            raise AreaError(f"{where}: cannot read the parameter {word!r}")
        values[key] = value
    return values


def read_netlists(paths):
    """Subcircuits by name: ports, parameter defaults, instances and other elements."""
    if not paths:
        raise AreaError("no netlists given")
    subcircuits = {}
    for path in map(Path, paths):
        if not path.is_file():
            raise AreaError(f"{path}: netlist missing")
        current = None
        for number, line in logical_lines(path):
            where = f"{path}:{number}"
            words = line.split()
            if words[0] == ".subckt":
                if current is not None:
                    raise AreaError(f"{where}: .subckt inside {current['name']}")
                if len(words) < 2:
                    raise AreaError(f"{where}: .subckt without a name")
                ports = [word for word in words[2:] if "=" not in word]
                defaults = parameters([word for word in words[2:] if "=" in word], where)
                current = {"name": words[1], "ports": ports, "defaults": defaults, "instances": [], "elements": []}
            elif words[0] == ".ends":
                if current is None:
                    raise AreaError(f"{where}: .ends without .subckt")
                if current["name"] in subcircuits:
                    raise AreaError(f"{where}: {current['name']} defined twice")
                subcircuits[current["name"]] = current
                current = None
            elif current is None:
                raise AreaError(f"{where}: line outside a subcircuit")
            elif words[0].startswith("x"):
                positional = [word for word in words if "=" not in word]
                if len(positional) < 3:
                    raise AreaError(f"{where}: instance without nodes or model")
                current["instances"].append({"name": words[0], "model": positional[-1], "where": where,
                                             "parameters": parameters([word for word in words if "=" in word], where)})
            else:
                current["elements"].append((words[0], where))
        if current is not None:
            raise AreaError(f"{path}: .subckt {current['name']} has no .ends")
    if not subcircuits:
        raise AreaError("no subcircuit in the netlists")
    return subcircuits


def size(instance, key, default=None):
    text = instance["parameters"].get(key, default)
    if text is None:
        raise AreaError(f"{instance['where']}: {instance['model']} needs {key}")
    value = value_of(text, instance["where"])
    if not value > 0:
        raise AreaError(f"{instance['where']}: {key} must be positive")
    return value


def copies(instance):
    count = size(instance, "m", "1")
    if count != int(count):
        raise AreaError(f"{instance['where']}: m must be a whole number")
    return int(count)


def plate_um2(instance):
    return size(instance, "w") * size(instance, "l") * 1e12


def npn_um2(instance):
    nx = size(instance, "nx")
    if nx != int(nx) or not 1 <= nx <= 10:
        raise AreaError(f"{instance['where']}: npn13G2 nx must be 1 to 10")
    return NPN_UM2 + NPN_PER_NX_UM2 * (nx - 1)


def mos_um2(instance):
    fingers = size(instance, "ng", "1")
    if fingers != int(fingers):
        raise AreaError(f"{instance['where']}: ng must be a whole number")
    width = size(instance, "w") * 1e6 / fingers
    length = size(instance, "l") * 1e6
    return (fingers * (length + MOS_FINGER_PITCH_UM) + MOS_EXTRA_LENGTH_UM) * (width + MOS_EXTRA_WIDTH_UM)


DEVICES = {"cap_cmim": plate_um2, "rppd": plate_um2, "npn13g2": npn_um2,
           "sg13_hv_nmos": mos_um2, "sg13_hv_pmos": mos_um2}


def coil_um2(instance, subcircuits):
    model, parameter = instance["model"], COILS[instance["model"]]
    default = subcircuits[model]["defaults"].get(parameter) if model in subcircuits else None
    nanohenry = size(instance, parameter, default) * 1e9
    diameter = max(COIL_MIN_DIAMETER_UM, COIL_DIAMETER_UM_PER_NH * nanohenry)
    return (diameter + 2 * COIL_KEEPOUT_UM) ** 2


def area(name, subcircuits, path=()):
    """Device and coil area of one subcircuit and everything below it, in um2."""
    if name in path:
        raise AreaError(f"{name} instantiates itself")
    subcircuit = subcircuits[name]
    if subcircuit["elements"]:
        element, where = subcircuit["elements"][0]
        raise AreaError(f"{where}: {element} is not a kit device")
    devices = coils = 0.0
    for instance in subcircuit["instances"]:
        model = instance["model"]
        if model in LOAD_MODELS or instance["name"].startswith(WIRE_LOAD_PREFIX):
            continue
        if model in COILS:
            coils += copies(instance) * coil_um2(instance, subcircuits)
        elif model in DEVICES:
            devices += copies(instance) * DEVICES[model](instance)
        elif model in subcircuits:
            below = area(model, subcircuits, path + (name,))
            devices += copies(instance) * below[0]
            coils += copies(instance) * below[1]
        else:
            raise AreaError(f"{instance['where']}: unknown device or subcircuit {model}")
    return devices, coils


def estimate(paths, top):
    """Estimated area of each block of the top level, of its own devices and of its pads, in um2.

    Each row is (label, subcircuit or None, um2).
    """
    subcircuits = read_netlists(paths)
    if top not in subcircuits:
        raise AreaError(f"no subcircuit {top} in the netlists")
    rows = []
    own = {**subcircuits[top], "instances": []}
    for instance in subcircuits[top]["instances"]:
        model = instance["model"]
        if model in subcircuits and model not in COILS and model not in LOAD_MODELS:
            devices, coils = area(model, subcircuits)
            rows.append((f"{model} ({instance['name']})", model, copies(instance) * (PACKING * devices + coils)))
        else:
            own["instances"].append(instance)
    devices, coils = area(top, {**subcircuits, top: own})
    rows.append((f"{top} top level", None, PACKING * devices + coils))
    pads = len(subcircuits[top]["ports"])
    rows.append((f"pads ({pads} at {PAD_PITCH_UM:.0f} um pitch)", None, pads * PAD_PITCH_UM ** 2))
    return rows


def main(argv):
    parser = argparse.ArgumentParser(description="area estimate from the device sizes in the netlists")
    parser.add_argument("netlists", nargs="*", help="default circuits/*.sp")
    parser.add_argument("--top", default="ledrix")
    arguments = parser.parse_args(argv)
    paths = arguments.netlists or sorted((ROOT / "circuits").glob("*.sp"))
    rows = estimate(paths, arguments.top)
    total = sum(value for label, model, value in rows)
    print(f"area estimate from device sizes, packing factor {PACKING}, not a drawn figure")
    for label, model, value in rows:
        print(f"  {label:40s} {value:10.0f} um2")
    print(f"  {'total':40s} {total:10.0f} um2 ({total / 1e6:.3f} mm2)")
    for label, model, value in rows:
        if model in DRAWN_UM2:
            print(f"{model} is drawn: {DRAWN_UM2[model]:.0f} um2 (signoff's area figure) against "
                  f"{value:.0f} um2 estimated, {value / DRAWN_UM2[model]:.2f} of the drawn area")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except AreaError as error:
        sys.exit(f"area_estimate: {error}")
