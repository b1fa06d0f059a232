import os
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

# the kit's pcell library writes and deletes its sources in the temp folder, so keep ours apart
tempfile.tempdir = os.path.join(ROOT, "build", "tmp", "layout")
os.makedirs(tempfile.tempdir, exist_ok=True)

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# bleed sizes, as in circuits/ledrix_mixer_core.sp
BLEED = {
    "resistor": {"w": 4.0, "l": 1.9},
    "device": {"w": 80.0, "l": 0.45, "ng": 16},
    "replica_resistor": {"w": 1.0, "l": 11.0},
    "replica_device": {"w": 4.0, "l": 0.45, "ng": 1},
    "capacitor": {"w": 58.0, "l": 58.0},
}

# the base capacitor is two of these because the kit's MIM.g allows at most 5625 um2 a device
CAPACITOR_TILE = 58.0

CB_ORDER = "pnnpnppn"
QUAD_ORDER = ["q1", "q2", "q3", "q4", "q4", "q3", "q2", "q1"]
QUAD = {  # collector, base, emitter
    "q1": ("if_p", "lo_p", "qe_p"),
    "q2": ("if_n", "lo_n", "qe_p"),
    "q3": ("if_p", "lo_n", "qe_n"),
    "q4": ("if_n", "lo_p", "qe_n"),
}
LOAD_ORDER = ["dummy", "if_p", "if_n", "if_n", "if_p", "dummy"]

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "MIM": (36, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25)}

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("ledrix_mixer_core")
variants = {}


def layer(name):
    return layout.layer(*LAYERS[name])


def snap(value):
    return round(value / 0.005) * 0.005


def rect(name, x0, y0, x1, y1):
    box = pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    top.shapes(layer(name)).insert(box)


def via_array(name, x0, y0, x1, y1, inset_x=0.06, inset_y=0.06):
    # 0.29 um between vias, wider than the 0.22 um minimum, so that large arrays stay legal
    size, space = (0.42, 0.42) if name == "TopVia1" else (0.19, 0.29)
    x0, x1 = min(x0, x1) + inset_x, max(x0, x1) - inset_x
    y0, y1 = min(y0, y1) + inset_y, max(y0, y1) - inset_y
    columns = max(1, int((x1 - x0 - size) / (size + space) + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - size) / (size + space) + 1e-6) + 1)
    left = (x0 + x1) / 2 - (columns * size + (columns - 1) * space) / 2
    bottom = (y0 + y1) / 2 - (rows * size + (rows - 1) * space) / 2
    for i in range(columns):
        for j in range(rows):
            x = snap(left + i * (size + space))
            y = snap(bottom + j * (size + space))
            rect(name, x, y, x + size, y + size)


def stack(x0, y0, x1, y1, low, high):
    first, last = METALS.index(low), METALS.index(high)
    for level in range(first, last + 1):
        rect(METALS[level], x0, y0, x1, y1)
    for level in range(first, last):
        inset = 0.45 if VIAS[level] == "TopVia1" else 0.06
        via_array(VIAS[level], x0, y0, x1, y1, inset, inset)


def label(metal, net, x, y):
    top.shapes(layout.layer(*TEXT[metal])).insert(pya.DText(net, pya.DTrans(x, y)))


def device(name, params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", params)
    return variants[key]


def place(name, params, x, y):
    cell = device(name, params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return cell


def shapes_of(cell, name):
    boxes = []
    found = cell.begin_shapes_rec(layer(name))
    while not found.at_end():
        if not found.shape().is_text():
            boxes.append(found.shape().dbox.transformed(found.dtrans()))
        found.next()
    return sorted(boxes, key=lambda box: (box.left, box.bottom))


def microns(value):
    return "%gu" % value


# npn13G2 terminals, relative to the first emitter: collector strip on top,
# base strip below, both emitters on one Metal2 plate
NPN_LEFT, NPN_BOTTOM, NPN_TOP = -3.35, -3.33, 3.78
NPN_WIDTH = {1: 6.7, 2: 8.55}
NPN_PLATE = {1: (-0.925, 0.925), 2: (-0.925, 2.775)}
NPN_COLLECTOR = {1: (1.01, 1.25), 2: (1.02, 1.46)}
BASE_STRIP = (-1.26, -1.02)
PLATE_Y = (-0.785, 0.77)


def npn(nx, left, y):
    x = left - NPN_LEFT
    place("npn13G2", {"Nx": nx}, x, y)
    plate = NPN_PLATE[nx]
    return x + (plate[0] + plate[1]) / 2


def collector_up(nx, centre, y, to_y, width=1.0):
    strip = NPN_COLLECTOR[nx]
    x0, x1 = centre - width / 2, centre + width / 2
    rect("Metal2", x0, y + strip[0] + 0.02, x1, to_y)
    via_array("Via1", x0, y + strip[0], x1, y + strip[1], 0.06, 0.025)


def base_down(centre, y, to_y, width=1.0):
    x0, x1 = centre - width / 2, centre + width / 2
    rect("Metal2", x0, y - 1.04, x1, to_y)
    via_array("Via1", x0, y + BASE_STRIP[0], x1, y + BASE_STRIP[1], 0.06, 0.025)


def emitter_down(centre, y, to_y, width=1.5):
    x0, x1 = centre - width / 2, centre + width / 2
    stack(x0, y + PLATE_Y[0], x1, y + PLATE_Y[1], "Metal2", "Metal4")
    rect("Metal4", x0, y + PLATE_Y[0], x1, to_y)


def track(metal, x0, x1, band):
    rect(metal, x0, band[0], x1, band[1])


def on_track(stub_metal, x0, x1, band):
    via_array("Via2" if stub_metal == "Metal2" else "Via3", x0, band[0], x1, band[1])


def rppd(w, l, x, y):
    place("rppd", {"w": microns(w), "l": microns(l)}, x, y)
    return (x + 0.02, y - 0.43, x + w - 0.02, y - 0.13), (x + 0.02, y + l + 0.13, x + w - 0.02, y + l + 0.43)


def contact_to_metal2(contact, to_y, width=None):
    x0, y0, x1, y1 = contact
    if width is not None:
        centre = (x0 + x1) / 2
        x0, x1 = centre - width / 2, centre + width / 2
    via_array("Via1", x0, y0, x1, y1, 0.06, 0.055)
    rect("Metal2", x0, min(y0, to_y), x1, max(y1, to_y))


def cmim(w, l, x, y):
    """Places a cap_cmim with its Metal5 plate's lower left corner at x, y."""
    place("cmim", {"w": microns(w), "l": microns(l)}, x + 0.6, y + 0.6)
    return (x, y, x + w + 1.2, y + l + 1.2)


def top_plate(plate, x0, x1, to_y, low):
    """Leads a cmim's TopMetal1 plate out past the MIM and down to a via stack."""
    size = 2.0
    inner = plate[1] + 1.6 if to_y < plate[1] else plate[3] - 1.6
    rect("TopMetal1", x0, inner, x1, to_y)
    y0 = to_y if to_y < plate[1] else to_y - size
    stack(x0, y0, x1, y0 + size, low, "TopMetal1")


def bottom_plate(plate, x0, x1, to_y, low):
    """Extends a cmim's Metal5 plate by a tab and drops a via stack in it."""
    y0, y1 = (to_y, plate[1]) if to_y < plate[1] else (plate[3], to_y)
    rect("Metal5", x0, y0, x1, y1)
    stack(x0, y0, x1, y1, low, "Metal5")


# columns, left to right
LEFT = 4.0
REPLICA_LEFT = LEFT + 1.0
RESISTOR_COLUMN = REPLICA_LEFT + 4 * NPN_WIDTH[1]
ARRAY_LEFT = RESISTOR_COLUMN + 6.0
ARRAY_RIGHT = ARRAY_LEFT + 8 * NPN_WIDTH[2]
CENTRE = (ARRAY_LEFT + ARRAY_RIGHT) / 2

# rows, bottom up
CAP_TOP = CAPACITOR_TILE + 1.2
VSS_RAIL = (CAP_TOP, CAP_TOP + 2.0)
E_P = (CAP_TOP + 2.8, CAP_TOP + 4.8)
E_N = (CAP_TOP + 5.6, CAP_TOP + 7.6)
CB_BASE = (CAP_TOP + 8.4, CAP_TOP + 9.4)
CB_Y = CAP_TOP + 9.7 - NPN_BOTTOM
QE_P = (CB_Y + NPN_TOP + 0.4, CB_Y + NPN_TOP + 1.6)
QE_N = (QE_P[1] + 0.6, QE_P[1] + 1.8)
SHIELD = (QE_N[1] + 0.6, QE_N[1] + 1.4)
LO_N = (SHIELD[1] + 0.6, SHIELD[1] + 1.6)
LO_P = (LO_N[1] + 0.6, LO_N[1] + 1.6)
QUAD_Y = LO_P[1] + 0.3 - NPN_BOTTOM
IF_N = (QUAD_Y + NPN_TOP + 0.3, QUAD_Y + NPN_TOP + 1.5)
IF_P = (IF_N[1] + 0.6, IF_N[1] + 1.8)
LOAD_Y = IF_P[1] + 1.2


def columns(count, width, left):
    return [left + i * width for i in range(count)]


# common-base pair, interdigitated about the array centre
cb_columns = columns(8, NPN_WIDTH[2], ARRAY_LEFT)
cb_centres = []
for side, left in zip(CB_ORDER, cb_columns):
    centre = npn(2, left, CB_Y)
    collector_up(2, centre, CB_Y, (QE_P if side == "p" else QE_N)[1])
    on_track("Metal2", centre - 0.5, centre + 0.5, QE_P if side == "p" else QE_N)
    base_down(centre, CB_Y, CB_BASE[0])
    on_track("Metal2", centre - 0.5, centre + 0.5, CB_BASE)
    emitter = E_P if side == "p" else E_N
    emitter_down(centre, CB_Y, emitter[0])
    on_track("Metal4", centre - 0.75, centre + 0.75, emitter)
    cb_centres.append(centre)

track("Metal3", cb_centres[0] - 0.75, cb_centres[-1] + 0.75, E_P)
track("Metal3", cb_centres[0] - 0.75, cb_centres[-1] + 0.75, E_N)

# emitter ports leave at the bottom between the decoupling capacitors
E_GAP = (cb_centres[2] + cb_centres[3]) / 2
for net, band, x in (("e_p", E_P, E_GAP - 2.2), ("e_n", E_N, E_GAP + 0.2)):
    rect("Metal4", x, 0.0, x + 2.0, band[1])
    rect("Metal3", x, band[0], x + 2.0, band[1])
    via_array("Via3", x, band[0], x + 2.0, band[1])
    label("Metal4", net, x + 1.0, 1.0)

# replica, four diode-connected devices left of the pair
replica_columns = columns(4, NPN_WIDTH[1], REPLICA_LEFT)
VB_CB = (QE_P[0], QE_N[1])
REP_E = CB_BASE
for left in replica_columns:
    centre = npn(1, left, CB_Y)

    # collector tied to base beside the emitter
    rect("Metal1", centre + 0.9, CB_Y + 1.01, centre + 1.45, CB_Y + 1.25)
    rect("Metal1", centre + 0.9, CB_Y - 1.26, centre + 1.45, CB_Y - 1.02)
    rect("Metal1", centre + 1.15, CB_Y - 1.26, centre + 1.45, CB_Y + 1.25)

    collector_up(1, centre, CB_Y, VB_CB[1])
    on_track("Metal2", centre - 0.5, centre + 0.5, VB_CB)
    emitter_down(centre, CB_Y, REP_E[0], 1.2)
    on_track("Metal4", centre - 0.6, centre + 0.6, REP_E)

track("Metal3", LEFT - 3.0, RESISTOR_COLUMN + 5.5, VB_CB)
track("Metal3", REPLICA_LEFT + 1.0, RESISTOR_COLUMN - 0.5, REP_E)
label("Metal3", "vb_cb", LEFT - 2.0, sum(VB_CB) / 2)

# replica emitter resistor to vss
bottom, top_contact = rppd(1.0, 2.35, REPLICA_LEFT + 16.0, CAP_TOP + 4.0)
contact_to_metal2(bottom, VSS_RAIL[1])
contact_to_metal2(top_contact, REP_E[1])
on_track("Metal2", bottom[0], bottom[2], REP_E)

# base resistor from the replica node to the common-base bases
bottom, top_contact = rppd(4.0, 2.6, RESISTOR_COLUMN + 1.0, CAP_TOP + 11.2)
contact_to_metal2(bottom, CB_BASE[0], 2.0)
on_track("Metal2", RESISTOR_COLUMN + 2.0, RESISTOR_COLUMN + 4.0, CB_BASE)
contact_to_metal2(top_contact, VB_CB[1], 2.0)
on_track("Metal2", RESISTOR_COLUMN + 2.0, RESISTOR_COLUMN + 4.0, VB_CB)
track("Metal3", RESISTOR_COLUMN + 1.0, ARRAY_RIGHT + 3.0, CB_BASE)

# switching quad, each pair about the array centre
quad_ends = []
for name, left in zip(QUAD_ORDER, cb_columns):
    collector, base, emitter = QUAD[name]
    centre = npn(2, left, QUAD_Y)
    collector_up(2, centre, QUAD_Y, (IF_P if collector == "if_p" else IF_N)[1])
    on_track("Metal2", centre - 0.5, centre + 0.5, IF_P if collector == "if_p" else IF_N)
    base_down(centre, QUAD_Y, (LO_P if base == "lo_p" else LO_N)[0])
    on_track("Metal2", centre - 0.5, centre + 0.5, LO_P if base == "lo_p" else LO_N)
    band = QE_P if emitter == "qe_p" else QE_N
    emitter_down(centre, QUAD_Y, band[0])
    on_track("Metal4", centre - 0.75, centre + 0.75, band)
    quad_ends.append(centre)

# vss shield between the lo and quad emitter tracks, so lo_n does not couple into qe_n alone
shield_x = ARRAY_RIGHT - 2.2
track("Metal3", ARRAY_LEFT + 1.0, shield_x + 1.0, SHIELD)
rect("Metal4", shield_x, VSS_RAIL[0], shield_x + 1.0, SHIELD[1])
via_array("Via3", shield_x, SHIELD[0], shield_x + 1.0, SHIELD[1])
stack(shield_x, VSS_RAIL[0], shield_x + 1.0, VSS_RAIL[1], "Metal2", "Metal4")

for net, band in (("lo_p", LO_P), ("lo_n", LO_N), ("if_p", IF_P), ("if_n", IF_N)):
    track("Metal3", LEFT - 3.0, quad_ends[-1] + 0.75, band)
    label("Metal3", net, LEFT - 2.0, sum(band) / 2)

# if loads in common centroid with a shorted dummy at each end
LOAD_PITCH = 2.0
load_left = CENTRE - (len(LOAD_ORDER) * LOAD_PITCH) / 2 + 0.5
load_tops = []
for i, net in enumerate(LOAD_ORDER):
    x = load_left + i * LOAD_PITCH
    bottom, top_contact = rppd(1.0, 2.8, x, LOAD_Y + 0.43)
    load_tops.append(top_contact)
    via_array("Via1", *top_contact, 0.06, 0.055)
    if net == "dummy":
        contact_to_metal2(bottom, top_contact[3])
    else:
        band = IF_P if net == "if_p" else IF_N
        contact_to_metal2(bottom, band[0])
        on_track("Metal2", bottom[0], bottom[2], band)

# bleed geometry that the rows above it depend on
BLEED_LEFT = ARRAY_RIGHT + 4.0
BLEED_Y = QE_N[1] + 1.2
bleed_devices = [BLEED["device"], BLEED["replica_device"], BLEED["device"]]
bleed_resistors = [BLEED["resistor"], BLEED["replica_resistor"], BLEED["resistor"]]
BLEED_RESISTOR_Y = BLEED_Y + max(size["w"] / size["ng"] for size in bleed_devices) + 2.25
bleed_top = BLEED_RESISTOR_Y + max(size["l"] for size in bleed_resistors) + 0.43

# vdd rail over the loads and the bleed resistors
rail_bottom = max([box[3] for box in load_tops] + [bleed_top]) + 0.6
VDD_RAIL = (rail_bottom, rail_bottom + 2.4)
CAP_ROW = VDD_RAIL[1] + 1.6
for contact in load_tops:
    rect("Metal2", contact[0], contact[1], contact[2], VDD_RAIL[1])

# if shunt capacitors above the loads
for side, x in (("if_p", CENTRE - 1.0 - 19.2), ("if_n", CENTRE + 1.0)):
    plate = cmim(18.0, 18.0, x, CAP_ROW)
    drop = x + 13.0 if side == "if_p" else x + 4.2
    top_plate(plate, drop, drop + 2.0, VDD_RAIL[0], "Metal4")
    band = IF_P if side == "if_p" else IF_N
    rect("Metal4", drop, band[0], drop + 2.0, VDD_RAIL[0])
    rect("Metal3", drop, band[0], drop + 2.0, band[1])
    via_array("Via3", drop, band[0], drop + 2.0, band[1])
    tab = x + 1.0 if side == "if_p" else x + 10.2
    bottom_plate(plate, tab, tab + 8.0, VDD_RAIL[0], "Metal2")

# decoupling of the replica node and the common-base bases, with the emitter ports between them
tile = CAPACITOR_TILE + 1.2
rep_plate = cmim(CAPACITOR_TILE, CAPACITOR_TILE, E_GAP - 3.3 - tile, 0.0)
cb_plates = [cmim(CAPACITOR_TILE, CAPACITOR_TILE, E_GAP + 3.3 + i * (tile + 1.0), 0.0) for i in range(2)]
rect("Metal5", cb_plates[0][2], 0.0, cb_plates[1][0], tile)
rect("TopMetal1", cb_plates[0][2] - 2.0, 2.0, cb_plates[1][0] + 2.0, tile - 2.0)
CELL_RIGHT = cb_plates[1][2]

drop = REPLICA_LEFT + NPN_WIDTH[1] - 0.8
top_plate(rep_plate, drop, drop + 2.0, E_P[0], "Metal4")
rect("Metal4", drop, E_P[0], drop + 2.0, VB_CB[1])
rect("Metal3", drop, VB_CB[0], drop + 2.0, VB_CB[1])
via_array("Via3", drop, VB_CB[0], drop + 2.0, VB_CB[1])
drop = ARRAY_RIGHT + 0.8
top_plate(cb_plates[0], drop, drop + 2.0, E_P[0], "Metal4")
rect("Metal4", drop, E_P[0], drop + 2.0, CB_BASE[1])
rect("Metal3", drop, CB_BASE[0], drop + 2.0, CB_BASE[1])
via_array("Via3", drop, CB_BASE[0], drop + 2.0, CB_BASE[1])
for plate in [rep_plate] + cb_plates:
    tab = plate[0] + 30.0 if plate is rep_plate else plate[0] + 5.0
    bottom_plate(plate, tab, tab + 12.0, VSS_RAIL[1], "Metal2")

# supply rails, with substrate ties under vss
rect("Metal2", LEFT - 3.0, VDD_RAIL[0], CELL_RIGHT, VDD_RAIL[1])
label("Metal2", "vdd", LEFT - 2.0, sum(VDD_RAIL) / 2)
rect("Metal2", LEFT - 3.0, VSS_RAIL[0], CELL_RIGHT, VSS_RAIL[1])
label("Metal2", "vss", LEFT - 2.0, sum(VSS_RAIL) / 2)
tap_x = LEFT
while tap_x < CELL_RIGHT - 2.0:
    place("ptap1", {"w": "1u", "l": "1u"}, tap_x, VSS_RAIL[0] + 0.5)
    via_array("Via1", tap_x + 0.08, VSS_RAIL[0] + 0.58, tap_x + 0.92, VSS_RAIL[0] + 1.42)
    tap_x += 12.0


def bleed():
    """Draws the bleed pair with the replica between them, their source resistors, wells and gate capacitor."""
    # each device sits in its own well, tied to its source by a tap beside it; NW.b1 asks for
    # 1.8 um between wells on different nets
    tap_height = min(size["w"] / size["ng"] for size in bleed_devices)
    well_space = 2.0
    parts = []
    well_right = None
    for role, size, resistor in zip(("p", "replica", "n"), bleed_devices, bleed_resistors):
        cell = device("pmosHV", {"w": microns(size["w"]), "l": microns(size["l"]), "ng": size["ng"]})
        own_well = shapes_of(cell, "NWell")[0]
        x = BLEED_LEFT + 2.6 if well_right is None else well_right + well_space - own_well.left
        place("pmosHV", {"w": microns(size["w"]), "l": microns(size["l"]), "ng": size["ng"]}, x, BLEED_Y)
        stripes = [box.moved(x, BLEED_Y) for box in shapes_of(cell, "Metal1")]
        fingers = [box.moved(x, BLEED_Y) for box in shapes_of(cell, "GatPoly")]
        tap_x = x - 2.6 if role == "p" else stripes[-1].right + 1.67
        active_top = BLEED_Y + size["w"] / size["ng"]
        well = (min(own_well.left + x, tap_x - 0.62), max(own_well.right + x, tap_x + 1.62))
        parts.append((role, resistor, stripes, fingers, active_top, tap_x, well))
        well_right = well[1]
    right = parts[-1][2][-1].right + 0.07
    gate_bottom = min(part[4] for part in parts) + 0.1
    gate_top = max(part[4] for part in parts) + 0.6
    drain_bar = (BLEED_Y - 0.7, BLEED_Y - 0.3)

    for role, resistor, stripes, fingers, active_top, tap_x, well in parts:
        gate = (active_top + 0.1, active_top + 0.4)
        source_bar = (active_top + 0.55, active_top + 0.95)

        # gate bar, contacted at the outer end
        if role == "n":
            pad = (fingers[-1].right + 0.59, fingers[-1].right + 1.09)
        else:
            pad = (fingers[0].left - 1.09, fingers[0].left - 0.59)
        rect("GatPoly", min(pad[0], fingers[0].left), gate[0], max(pad[1], fingers[-1].right), gate[1])
        for finger in fingers:
            rect("GatPoly", finger.left, finger.top - 0.05, finger.right, gate[1])
        rect("GatPoly", pad[0], gate[0], pad[1], gate[0] + 0.5)
        middle = (pad[0] + pad[1]) / 2
        rect("Cont", middle - 0.08, gate[0] + 0.17, middle + 0.08, gate[0] + 0.33)
        rect("Metal1", pad[0], gate[0], pad[1], gate[0] + 0.5)
        via_array("Via1", pad[0], gate[0], pad[1], gate[0] + 0.5)
        rect("Metal2", pad[0], gate[0], pad[1], gate[0] + 0.5)

        # sources up, drains down
        for k, stripe in enumerate(stripes):
            if k % 2 == 0:
                rect("Metal1", stripe.left, stripe.top - 0.05, stripe.right, source_bar[1])
            else:
                rect("Metal1", stripe.left, drain_bar[0], stripe.right, stripe.bottom + 0.05)
        sources, drains = stripes[0::2], stripes[1::2]
        rect("Metal1", sources[0].left, source_bar[0], sources[-1].right, source_bar[1])
        rect("Metal1", drains[0].left, drain_bar[0], drains[-1].right, drain_bar[1])

        # well tap up to a strap over the gate pad and into the source bar
        strap = (active_top + 0.8, active_top + 1.25)
        place("ntap1", {"w": "1u", "l": microns(tap_height)}, tap_x, BLEED_Y)
        rect("Metal1", tap_x + 0.08, BLEED_Y + 0.03, tap_x + 0.92, strap[1])
        rect("Metal1", min(tap_x + 0.08, sources[0].left), strap[0], max(tap_x + 0.92, sources[-1].right), strap[1])
        for name in ("NWell", "ThickGateOx"):
            rect(name, well[0], BLEED_Y - 0.62, well[1], active_top + 0.62)

        # source resistor centred above, vdd end up to the rail
        centre = (stripes[0].left + stripes[-1].right) / 2
        bottom, top_contact = rppd(resistor["w"], resistor["l"], snap(centre - resistor["w"] / 2), BLEED_RESISTOR_Y)
        rect("Metal1", bottom[0], source_bar[0], bottom[2], bottom[3])
        contact_to_metal2(top_contact, VDD_RAIL[1])

        # pair drains into the quad emitter tracks, replica drain onto the gate line
        if role == "replica":
            replica_x = drains[0].left - 0.2
            rect("Metal1", replica_x, drain_bar[0], replica_x + 0.6, drain_bar[1])
            via_array("Via1", replica_x, drain_bar[0], replica_x + 0.6, drain_bar[1], 0.06, 0.05)
            rect("Metal2", replica_x, drain_bar[0], replica_x + 0.6, gate_bottom + 0.5)
        else:
            x0 = drains[0].left - 0.5 if role == "p" else drains[-1].right - 1.0
            band = QE_P if role == "p" else QE_N
            rect("Metal1", x0, drain_bar[0], x0 + 1.5, drain_bar[1])
            via_array("Via1", x0, drain_bar[0], x0 + 1.5, drain_bar[1], 0.06, 0.05)
            rect("Metal2", x0, drain_bar[1], x0 + 1.5, band[0])
            on_track("Metal2", x0, x0 + 1.5, band)
            qe_end = x0 + 1.5

    # gate line
    rect("Metal2", BLEED_LEFT + 1.4, gate_bottom, right + 1.2, gate_top)
    label("Metal2", "vb_bleed", right + 0.9, gate_bottom + 0.25)

    # quad emitter tracks run on to the drains
    track("Metal3", ARRAY_LEFT + 1.0, qe_end, QE_P)
    track("Metal3", ARRAY_LEFT + 1.0, qe_end, QE_N)

    # gate capacitor above the rail, its vdd plate down to the rail and its gate plate down to the gate line
    capacitor = BLEED["capacitor"]
    plate = cmim(capacitor["w"], capacitor["l"], BLEED_LEFT, CAP_ROW)
    top_plate(plate, plate[0] + 2.0, plate[0] + 4.0, VDD_RAIL[0], "Metal2")
    tab_x = replica_x - 0.7
    bottom_plate(plate, tab_x, tab_x + 2.0, VDD_RAIL[1] + 0.01, "Metal4")
    rect("Metal4", tab_x, gate_bottom, tab_x + 2.0, VDD_RAIL[1] + 0.01)
    stack(tab_x, gate_bottom, tab_x + 2.0, gate_bottom + 0.5, "Metal2", "Metal4")


bleed()

out = os.path.join(ROOT, "build", "gds")
os.makedirs(out, exist_ok=True)
layout.write(os.path.join(out, "ledrix_mixer_core.gds"))
