import math
import re
import sys
import tomllib
from pathlib import Path

import pya

# klayout -zz runs its own Python, which finds the project's packages only from here.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ringfilter.footprint import (LANDINGS, PLACEMENT, ROW_GAP, STACKS, FootprintError, Placement, Reach,  # noqa: E402
                                  array_depth, check_bank, strap_span, unit_reach)
from ringfilter.netlist import NetlistError, evaluate, instance_scope, read_library  # noqa: E402

TOP = globals().get("cell", "arm_bank_z1")
BANK_NETLIST = Path(globals().get("bank_netlist", f"spice/{TOP}.sp"))
TARGETS = Path(globals().get("targets", "design/targets.toml"))
OUTPUT = Path(globals().get("output", f"build/gds/{TOP}.gds"))
ARRANGEMENT = globals().get("stack", "folded")

UNIT_MODEL = "tuning_unit_core"
DEVICES_MODEL = "tuning_unit_devices"

# LAYERS, GDS number and datatype
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_LABEL = (10, 25)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
TOPMETAL2_PIN = (134, 2)
TOPMETAL2_LABEL = (134, 25)
NMOS_MARKERS = {(8, 2), (5, 2), (63, 0), (51, 0)}  # pins, text and thermal marker of the nmos PCell

# VIAS: layer, size, space, space in arrays above 3 x 3, enclosure by the metals on either side
CUTS = {
    VIA1: (0.19, 0.22, 0.29, 0.05),
    VIA2: (0.19, 0.22, 0.29, 0.05),
    VIA3: (0.19, 0.22, 0.29, 0.05),
    VIA4: (0.19, 0.22, 0.29, 0.05),
    TOPVIA1: (0.42, 0.42, 0.42, 0.42),
    TOPVIA2: (0.9, 1.06, 1.06, 0.5),
}
AXIS_LAYERS = [ACTIV, METAL1, METAL2, METAL5, TOPMETAL1]  # all but the strap
STACK = [(METAL1, VIA1), (METAL2, VIA2), (METAL3, VIA3), (METAL4, VIA4), (METAL5, None)]

# ARRAY, um, in the frame of the nmos PCell (strips along x, fingers along y)
POLY_SPACE = 0.18
POLY_BAR = 0.2
PAD_REACH = 0.3  # gate contact pads beyond the last strip
POLY_PAD = 0.3
CONTACT_PAD = 0.26
COLLECTOR_OFFSET = 0.6  # collectors beyond the finger ends
COLLECTOR = 1.11  # three rows of vias from Metal1 to Metal5
COLLECTOR_LENGTH = 0.7  # least, for the area of its Metal3 and Metal4
TOP_CUT = 0.37  # top strips stop short of the middle band
MIDDLE_PAD = (0.32, 0.29)
VIA_SIZE = 0.19
VIA_ENDCAP = 0.05
WIRE_METAL1 = 0.16
WIRE_METAL2 = 0.2

# UNIT PLACEMENT, um
GRID = 0.005
FINGER_GRID = 0.01
MIM_GRID = 0.01
ARRAY_GAP = 0.3  # array above Ct's Metal5
ISLAND = 1.46
ISLAND_GAP = 0.3
LINE_STEP = 0.45
RESISTOR_PITCH = 1.4
RESISTOR_LIFT = 0.5  # lower heads above the upper line level
RESISTOR_ORDER = ("xrg1", "xrt", "xrm", "xrb", "xrg2")
RPPD_MARGIN = 0.2  # the kit's rppd outline beyond its body
RISER = (0.4, 0.5)
RISER_GAP = 0.35
RING_WIDTH = 1.0
RING_GAP = 0.4  # between the side bars and the top and bottom bars
RING_CLEAR = 0.8
TIE_PSD = 0.03  # pSD of the ptap1 PCell beyond its Activ
FLOOR_DROP = 1.0  # inner edge of the near ring bar below the tap run's end
METAL5_CLEAR = 0.3  # node Metal5 from the ring
RISER_REACH = 0.5
TOPMETAL1_SPACE = 1.64
TOPMETAL2_WIDTH = 2.0
TOPMETAL2_SPACE = 2.0  # TM2.b, between the two pins at a tap with two straps
METAL5_SPACE = 0.6
AXIS_CLEAR = 0.5
BUS_WIDTH = 0.5
BUS_SPACE = 0.6
CENTRE_CLEAR = 1.0


class LayoutError(Exception):
    pass


# INPUTS

def element(definition, name):
    if name not in definition.elements:
        raise LayoutError(f"{definition.name} has no {name}")
    return definition.elements[name]


def sizes(definition, name, keys, scope):
    values = element(definition, name).parameters
    found = {}
    for key in keys:
        if key not in values:
            raise LayoutError(f"{definition.name}.{name} gives no {key}")
        found[key] = evaluate(values[key], scope)
    return found


def unit_size(library, passed, where):
    """Every size that the drawing needs for one tuning unit instance, in um."""
    core = library.subckts[UNIT_MODEL]
    scope = instance_scope(core, passed, library.params, where)
    found = [entry for entry in core.elements.values() if entry.model == DEVICES_MODEL]
    if len(found) != 1:
        raise LayoutError(f"{UNIT_MODEL} holds {len(found)} instances of {DEVICES_MODEL}, not one")
    devices = library.subckts[DEVICES_MODEL]
    scope = instance_scope(devices, found[0].parameters, scope, f"{UNIT_MODEL}.{found[0].name}")

    transistors = [sizes(devices, name, ("w", "l", "ng"), scope) for name in ("xm1", "xm2")]
    if transistors[0] != transistors[1]:
        raise LayoutError(f"{where}: xm1 and xm2 differ in size, and the stack array draws both alike")
    width, length, fingers = transistors[0]["w"] * 1e6, transistors[0]["l"] * 1e6, transistors[0]["ng"]
    if fingers != int(fingers) or fingers < 1:
        raise LayoutError(f"{where}: ng = {fingers:g} is not a whole number of fingers")
    fingers = int(fingers)
    finger = on_grid(width / fingers, FINGER_GRID)
    if abs(finger * fingers - width) > 1e-6:
        print(f"{TOP}: {where} fingers of {width / fingers:.4f} um drawn as {finger:.2f} um "
              f"({fingers} x {finger:.2f} = {fingers * finger:.2f} um against {width:.4f} um)")

    mims = {}
    for name in ("xct", "xcb"):
        values = sizes(devices, name, ("w", "l"), scope)
        if abs(values["w"] - values["l"]) > 1e-12:
            raise LayoutError(f"{where}: {name} is not square, and the bank draws square MIMs only")
        mims[name] = mim_side(values["w"] * 1e6, f"{where}, {name}")

    resistors = {name: sizes(devices, name, ("w", "l", "b"), scope) for name in ("xrg1", "xrg2")}
    bias_instance = element(devices, "xbias")
    if bias_instance.model not in library.subckts:
        raise LayoutError(f"{DEVICES_MODEL}.xbias is a {bias_instance.model}, which no netlist read here defines")
    bias = library.subckts[bias_instance.model]
    bias_scope = instance_scope(bias, bias_instance.parameters, scope, f"{DEVICES_MODEL}.xbias")
    resistors |= {name: sizes(bias, name, ("w", "l", "b"), bias_scope) for name in ("xrt", "xrm", "xrb")}
    for name, values in resistors.items():
        if values["b"] != 0:
            raise LayoutError(f"{where}: {name} has {values['b']:g} bends; the bank draws straight resistors only")
        resistors[name] = {"w": values["w"] * 1e6, "l": values["l"] * 1e6}
    return {"ng": fingers, "finger": finger, "length": length, "ct_side": mims["xct"], "cb_side": mims["xcb"],
            "resistors": resistors}


def mim_side(side, where):
    # The cmim PCell centres its Vmim array, so a side off the 10 nm grid puts it off the 5 nm grid.
    drawn = on_grid(side, MIM_GRID)
    if abs(drawn - side) > 1e-6:
        print(f"{TOP}: {where} side of {side:.4f} um drawn as {drawn:.2f} um")
    if drawn <= 0:
        raise LayoutError(f"{where}: a side of {side:g} um")
    return drawn


def read_bank():
    library = read_library(BANK_NETLIST)
    for name in (TOP, UNIT_MODEL, DEVICES_MODEL):
        if name not in library.subckts:
            raise LayoutError(f"{BANK_NETLIST} and its includes hold no complete .subckt {name}")
    bank, core = library.subckts[TOP], library.subckts[UNIT_MODEL]
    if core.ports != ["tap", "gate", "bias", "vss"]:
        raise LayoutError(f"{UNIT_MODEL} has ports {' '.join(core.ports)}, not tap gate bias vss")

    units, centre = [], None
    for name, instance in bank.elements.items():
        where = f"{BANK_NETLIST}, {name}"
        if instance.model == UNIT_MODEL:
            if len(instance.nodes) != 4:
                raise LayoutError(f"{where} has {len(instance.nodes)} nodes, not 4")
            tap, gate, bias, ground = instance.nodes
            group = re.fullmatch(r"gate_(\w+)", gate)
            if not group or group[1] not in PLACEMENT[TOP]:
                raise LayoutError(f"{where} is driven from {gate}, a group that {TOP} does not place")
            side, landing = PLACEMENT[TOP][group[1]]
            units.append({"name": name, "tap": tap, "gate": gate, "bias": bias, "vss": ground, "group": group[1],
                          "side": side, "landing": landing, "size": unit_size(library, instance.parameters, where)})
        elif instance.model == "cap_cmim":
            if centre is not None:
                raise LayoutError(f"{where}: a second MIM in {TOP}, which holds one centre capacitor")
            values = {key: evaluate(instance.parameters.get(key, "0"), library.params) for key in ("w", "l")}
            if abs(values["w"] - values["l"]) > 1e-12:
                raise LayoutError(f"{where} is not square, and the bank draws square MIMs only")
            centre = {"name": name, "tap": instance.nodes[0], "vss": instance.nodes[1],
                      "side": mim_side(values["w"] * 1e6, where)}
        else:
            raise LayoutError(f"{where} is a {instance.model}; the bank draws {UNIT_MODEL} units and one cap_cmim")
    if not units or centre is None:
        raise LayoutError(f"{BANK_NETLIST}: {TOP} needs tuning units and a centre capacitor")
    grounds = {unit["vss"] for unit in units} | {centre["vss"]}
    if len(grounds) != 1:
        raise LayoutError(f"{BANK_NETLIST}: the bank has grounds {sorted(grounds)}, and it draws one")
    straps = {}
    for unit in units:
        straps.setdefault(unit["tap"], []).append(unit["name"])
    shared = {tap: names for tap, names in straps.items() if len(names) > 1}
    if shared:
        raise LayoutError(f"{BANK_NETLIST}: units {', '.join(' and '.join(n) for n in shared.values())} share a tap "
                          "pin, and every unit hangs from a strap and a pin of its own")
    return library.params, bank.ports, units, centre


def read_layout_targets(path):
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise LayoutError(f"cannot read {path} ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise LayoutError(f"{path}: {error}") from None
    found = {}
    for group, key in (("layout", "tap_run_um"), ("layout", "tap_run_width_um")):
        value = table.get(group, {}).get(key) if isinstance(table.get(group), dict) else None
        if value is None:
            raise LayoutError(f"{path}: [{group}] has no key {key}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise LayoutError(f"{path}: [{group}] {key} must be a positive number, not {value!r}")
        found[key] = float(value)
    return found


def tap_position(params, tap):
    """Signed offset of a tap from the arm centre, um; tap_n1b is group B's strap at tap_n1."""
    arm = TOP.rsplit("_", 1)[-1]
    match = re.fullmatch(r"tap_([nw])([12])b?", tap)
    if not match:
        raise LayoutError(f"{BANK_NETLIST}: a unit hangs from {tap}, and the bank knows taps tap_n1, tap_n2, "
                          "tap_w1 and tap_w2 and their second straps tap_n1b and the like")
    name = {"n": f"{arm}_tap_offset", "w": f"{arm}_wide_tap_offset"}[match[1]]
    if name not in params:
        raise LayoutError(f"{BANK_NETLIST} and its includes set no .param {name}")
    offset = on_grid(params[name] * 1e6)
    if offset <= 0:
        raise LayoutError(f".param {name} must be positive")
    return -offset if match[2] == "1" else offset


def on_grid(value, grid=GRID):
    return round(value / grid) * grid


# DRAWING

def nm(value):
    return 5 * int(round(value * 200))


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(cell.layout().layer(*layer)).insert(pya.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))
    return (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def cuts(cell, layer, x0, y0, x1, y1, margins=None):
    """Fill a box with as many cuts as its enclosure and spacing allow, centred."""
    size, space, array_space, margin = CUTS[layer]
    margins = margins or (margin, margin)
    spans = [(x0, x1), (y0, y1)]
    counts = [int((high - low - 2 * edge + space) / (size + space) + 1e-9) for (low, high), edge in zip(spans, margins)]
    if min(counts) > 3 and array_space > space:
        space = array_space
        counts = [int((high - low - 2 * edge + space) / (size + space) + 1e-9) for (low, high), edge in zip(spans, margins)]
    if min(counts) < 1:
        raise LayoutError(f"no room for a cut on layer {layer[0]} in ({x0:.3f}, {y0:.3f}; {x1:.3f}, {y1:.3f})")
    origins = []
    for (low, high), count in zip(spans, counts):
        used = count * size + (count - 1) * space
        origins.append(on_grid((low + high - used) / 2))
    for column in range(counts[0]):
        for row in range(counts[1]):
            left = origins[0] + column * (size + space)
            bottom = origins[1] + row * (size + space)
            box(cell, layer, left, bottom, left + size, bottom + size)


def stack(cell, bottom, top, area, margins=None):
    """Metals and cuts of one via stack over a box."""
    metals = [metal for metal, _ in STACK]
    for metal, cut in STACK[metals.index(bottom):metals.index(top) + 1]:
        box(cell, metal, *area)
        if cut and metal != top:
            cuts(cell, cut, *area, margins=margins)


def via1_pad(cell, x, y):
    half = VIA_SIZE / 2
    box(cell, VIA1, x - half, y - half, x + half, y + half)


def mim(parent, side):
    """A cmim PCell, its TopMetal1 plate and its Metal5 plate relative to the MIM's lower left corner.
    A plate too narrow for one TopVia2 is widened around the MIM."""
    part = pcell(parent.layout(), "cmim", {"w": um(side), "l": um(side)})
    plate = bounds(shapes_um(part, TOPMETAL1))
    size, _, _, margin = CUTS[TOPVIA2]
    landing = size + 2 * margin
    if min(plate[2] - plate[0], plate[3] - plate[1]) < landing:
        low = on_grid((side - landing) / 2)
        plate = (low, low, low + landing, low + landing)
    return part, plate, bounds(shapes_um(part, METAL5))


def place_mim(parent, part, plate, x, y):
    place(parent, part, x, y)
    return box(parent, TOPMETAL1, x + plate[0], y + plate[1], x + plate[2], y + plate[3])


def pcell(layout, name, parameters):
    cell = layout.create_cell(name, "SG13_dev", parameters)
    if cell is None:
        raise LayoutError(f"KLayout has no PCell {name} of library SG13_dev: run with "
                          "KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")
    return cell


def place(parent, child, x, y, rotation=pya.Trans.R0):
    parent.insert(pya.CellInstArray(child.cell_index(), pya.Trans(rotation, pya.Vector(nm(x), nm(y)))))


def shapes_um(cell, layer):
    region = pya.Region(cell.begin_shapes_rec(cell.layout().layer(*layer)))
    return sorted((b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000) for b in (p.bbox() for p in region.each()))


def bounds(boxes):
    if not boxes:
        raise LayoutError("a PCell drew nothing on a layer that the bank needs")
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def um(text):
    return f"{text:.3f}u"


# STACK ARRAY
# The two devices of a stack share one row of fingers, in the order top | g1 | middle | g2 |
# bottom | g2 | middle | g1 | top, so every middle strip carries the current from one channel
# to the next with no metal beside it. The kit's nmos PCell ties all its fingers to one gate,
# so the row is drawn here from its layers, with the PCell's own strips, caps and contacts.
# With stack=rows each device has a row of its own instead (draw_rows).

def nmos_geometry(finger, length):
    """Gate pitch, end strips, end caps and contact rows of the kit's nmos PCell at this finger width."""
    scratch = pya.Layout()
    scratch.dbu = 0.001
    scratch.technology_name = "sg13g2"
    probe = pcell(scratch, "nmos", {"w": um(2 * finger), "l": um(length), "ng": "2"})
    drawn = set()
    for index in scratch.layer_indexes():
        if not probe.bbox_per_layer(index).empty():
            info = scratch.get_info(index)
            drawn.add((info.layer, info.datatype))
    unknown = drawn - {ACTIV, GATPOLY, CONT, METAL1} - NMOS_MARKERS
    if unknown:
        raise LayoutError(f"the nmos PCell draws layers {sorted(unknown)}, which the hand-drawn stack does not")

    active = bounds(shapes_um(probe, ACTIV))
    gates = shapes_um(probe, GATPOLY)
    contacts = shapes_um(probe, CONT)
    metal = shapes_um(probe, METAL1)
    where = f"the nmos PCell at w = {2 * finger:.2f} um, ng = 2"
    if len(gates) != 2 or len(metal) != 3 or abs(active[3] - active[1] - finger) > 1e-6:
        raise LayoutError(f"{where} drew {len(gates)} gates and {len(metal)} strips, not 2 and 3")
    columns = {}
    for contact in contacts:
        columns.setdefault(contact[0], []).append((contact[1] - active[1], contact[3] - active[1]))
    if len(columns) != 3 or len({tuple(rows) for rows in columns.values()}) != 1:
        raise LayoutError(f"{where} drew contact columns that differ")
    lefts = sorted(columns)
    geometry = {
        "end": gates[0][0] - active[0],
        "pitch": gates[1][0] - gates[0][0],
        "length": gates[0][2] - gates[0][0],
        "cap": active[1] - gates[0][1],
        "contact": contacts[0][2] - contacts[0][0],
        "end_offset": lefts[0] - active[0],
        "inner_offset": lefts[1] - gates[0][2],
        "rows": columns[lefts[0]],
        "endcap": columns[lefts[0]][0][0] - (metal[0][1] - active[1]),
    }
    if abs(geometry["length"] - length) > 1e-6 or abs(gates[0][3] - active[3] - geometry["cap"]) > 1e-6:
        raise LayoutError(f"{where} drew gates of {geometry['length']:.3f} um or uneven end caps")
    if abs(active[2] - lefts[2] - geometry["contact"] - geometry["end_offset"]) > 1e-6:
        raise LayoutError(f"{where} drew end strips that differ")
    if any(abs((m[2] - m[0]) - geometry["contact"]) > 1e-6 for m in metal):
        raise LayoutError(f"{where} drew Metal1 strips wider than their contacts")
    return geometry


def gate_role(index):
    return ("gate1", "gate2", "gate2", "gate1")[index % 4]


def strip_role(index):
    return ("top", "middle", "bottom", "middle")[index % 4]


def draw_stack(layout, name, geometry, fingers, finger):
    cell = layout.create_cell(name)
    g = geometry
    gates = 2 * fingers
    span = 2 * g["end"] + (gates - 1) * g["pitch"] + g["length"]
    box(cell, ACTIV, 0, 0, span, finger)

    def gate_left(index):
        return g["end"] + index * g["pitch"]

    def contact_left(index):
        return g["end_offset"] if index == 0 else gate_left(index - 1) + g["length"] + g["inner_offset"]

    # GATES
    # gate1 fingers run out beyond y = 0 to their bar, gate2 fingers beyond y = finger
    bars = {"gate1": (-(g["cap"] + POLY_SPACE + POLY_BAR), -(g["cap"] + POLY_SPACE)),
            "gate2": (finger + g["cap"] + POLY_SPACE, finger + g["cap"] + POLY_SPACE + POLY_BAR)}
    pads = {}
    for role, (low, high) in bars.items():
        chosen = [gate_left(index) for index in range(gates) if gate_role(index) == role]
        for left in chosen:
            if role == "gate1":
                box(cell, GATPOLY, left, low, left + g["length"], finger + g["cap"])
            else:
                box(cell, GATPOLY, left, -g["cap"], left + g["length"], high)
        x = span + PAD_REACH
        y = (low + high) / 2
        box(cell, GATPOLY, chosen[0], low, x, high)
        box(cell, GATPOLY, x - POLY_PAD / 2, y - POLY_PAD / 2, x + POLY_PAD / 2, y + POLY_PAD / 2)
        half = g["contact"] / 2
        box(cell, CONT, x - half, y - half, x + half, y + half)
        pads[role] = box(cell, METAL1, x - CONTACT_PAD / 2, y - CONTACT_PAD / 2, x + CONTACT_PAD / 2, y + CONTACT_PAD / 2)

    # STRIPS
    # Top strips stop short of the middle band, so no top metal lies under it.
    rows = g["rows"]
    top_rows = [row for row in rows if row[1] <= finger - TOP_CUT]
    if not top_rows:
        raise LayoutError(f"{name}: a finger of {finger:.2f} um leaves the top strips no contact")
    collectors = {"top": (-(COLLECTOR_OFFSET + COLLECTOR), -COLLECTOR_OFFSET),
                  "bottom": (finger + COLLECTOR_OFFSET, finger + COLLECTOR_OFFSET + COLLECTOR)}
    spans = {"top": [], "bottom": [], "middle": []}
    for index in range(gates + 1):
        role = strip_role(index)
        left = contact_left(index)
        right = left + g["contact"]
        spans[role].append((left, right))
        chosen = {"top": top_rows, "bottom": rows, "middle": rows[-1:]}[role]
        for low, high in chosen:
            box(cell, CONT, left, low, right, high)
        if role == "top":
            box(cell, METAL1, left, collectors["top"][0], right, top_rows[-1][1] + g["endcap"])
        elif role == "bottom":
            box(cell, METAL1, left, rows[0][0] - g["endcap"], right, collectors["bottom"][1])

    # middle pads, one contact each, joined on Metal2 at the gate2 end
    low, high = rows[-1]
    return cell, finish_stack(cell, spans, pads, collectors, (low + high) / 2)


def draw_rows(layout, name, geometry, fingers, finger):
    """Device 1 in a row of top and middle strips, device 2 beside it in a row of middle and bottom
    strips, the middle strips running straight across the gap between the rows."""
    cell = layout.create_cell(name)
    g = geometry
    span = 2 * g["end"] + (fingers - 1) * g["pitch"] + g["length"]
    second = finger + ROW_GAP
    if ROW_GAP < 2 * g["cap"] + POLY_SPACE:
        raise LayoutError(f"{name}: a row gap of {ROW_GAP:g} um leaves the gate caps less than {POLY_SPACE:g} um apart")
    box(cell, ACTIV, 0, 0, span, finger)
    box(cell, ACTIV, 0, second, span, second + finger)

    def gate_left(index):
        return g["end"] + index * g["pitch"]

    def contact_left(index):
        return g["end_offset"] if index == 0 else gate_left(index - 1) + g["length"] + g["inner_offset"]

    # GATES
    # gate1 fingers run out beyond y = 0 to their bar, gate2 fingers beyond the far end of row 2
    outer = second + finger
    bars = {"gate1": (-(g["cap"] + POLY_SPACE + POLY_BAR), -(g["cap"] + POLY_SPACE)),
            "gate2": (outer + g["cap"] + POLY_SPACE, outer + g["cap"] + POLY_SPACE + POLY_BAR)}
    lefts = [gate_left(index) for index in range(fingers)]
    pads = {}
    for role, (low, high) in bars.items():
        for left in lefts:
            if role == "gate1":
                box(cell, GATPOLY, left, low, left + g["length"], finger + g["cap"])
            else:
                box(cell, GATPOLY, left, second - g["cap"], left + g["length"], high)
        x = span + PAD_REACH
        y = (low + high) / 2
        box(cell, GATPOLY, lefts[0], low, x, high)
        box(cell, GATPOLY, x - POLY_PAD / 2, y - POLY_PAD / 2, x + POLY_PAD / 2, y + POLY_PAD / 2)
        half = g["contact"] / 2
        box(cell, CONT, x - half, y - half, x + half, y + half)
        pads[role] = box(cell, METAL1, x - CONTACT_PAD / 2, y - CONTACT_PAD / 2, x + CONTACT_PAD / 2, y + CONTACT_PAD / 2)

    # STRIPS
    # Even strips are top in row 1 and bottom in row 2, odd strips middle in both.
    rows = g["rows"]
    collectors = {"top": (-(COLLECTOR_OFFSET + COLLECTOR), -COLLECTOR_OFFSET),
                  "bottom": (outer + COLLECTOR_OFFSET, outer + COLLECTOR_OFFSET + COLLECTOR)}
    spans = {"top": [], "bottom": [], "middle": []}
    for index in range(fingers + 1):
        left = contact_left(index)
        right = left + g["contact"]
        for offset in (0, second):
            for low, high in rows:
                box(cell, CONT, left, offset + low, right, offset + high)
        if index % 2:
            spans["middle"].append((left, right))
            box(cell, METAL1, left, rows[0][0] - g["endcap"], right, second + rows[-1][1] + g["endcap"])
        else:
            spans["top"].append((left, right))
            spans["bottom"].append((left, right))
            box(cell, METAL1, left, collectors["top"][0], right, rows[-1][1] + g["endcap"])
            box(cell, METAL1, left, second + rows[0][0] - g["endcap"], right, collectors["bottom"][1])

    # MIDDLE LEAD
    # one pad a middle strip in the gap, joined on Metal2 along it
    return cell, finish_stack(cell, spans, pads, collectors, finger + ROW_GAP / 2)


def finish_stack(cell, spans, pads, collectors, y):
    """The middle strips' pads at height y, one contact each, joined on a Metal2 band, and the
    collectors from Metal1 to Metal5; the lead areas of the array by role."""
    half = VIA_SIZE / 2
    for left, right in spans["middle"]:
        x = (left + right) / 2
        box(cell, METAL1, x - MIDDLE_PAD[0] / 2, y - MIDDLE_PAD[1] / 2, x + MIDDLE_PAD[0] / 2, y + MIDDLE_PAD[1] / 2)
        via1_pad(cell, x, y)
    first = (spans["middle"][0][0] + spans["middle"][0][1]) / 2
    last = (spans["middle"][-1][0] + spans["middle"][-1][1]) / 2
    band = box(cell, METAL2, first - half - VIA_ENDCAP, y - WIRE_METAL2 / 2, last + half + VIA_ENDCAP, y + WIRE_METAL2 / 2)

    # COLLECTORS, Metal1 to Metal5
    found = {"gate1": pads["gate1"], "gate2": pads["gate2"], "middle": band}
    for role, (low, high) in collectors.items():
        right = spans[role][-1][1]
        area = (min(spans[role][0][0], right - COLLECTOR_LENGTH), low, right, high)
        stack(cell, METAL1, METAL5, area, margins=(VIA_ENDCAP, 0.01))
        found[role] = area
    return found


# TUNING UNIT
# Drawn with its tap at the origin and the unit on +y, away from the line axis, with the arm
# centre towards +x. Ct is under the strap, the stack array above it, the island and Cb beside
# Ct on the inner side, and the five resistors above the array.

def draw_unit(layout, name, size, run, strap_width, landing, pin_start):
    cell = layout.create_cell(name)
    fingers, finger, ct, cb = size["ng"], size["finger"], size["ct_side"], size["cb_side"]
    resistors = size["resistors"]

    # STRAP AND Ct
    # The strap lands on Ct's own TopMetal1 plate, no wider than itself, to keep the tap's
    # capacitance down. Every fF at a narrow tap moves the rest state.
    strap = tuple(on_grid(value) for value in strap_span(strap_width, landing))
    pin_edge = on_grid(strap_width / 2)
    pin = (strap[0], on_grid(pin_start), strap[1], pin_edge)
    near = pin_edge + math.floor(run / GRID + 1e-6) * GRID
    part, plate, metal5 = mim(cell, ct)
    if landing == "centre":
        ct_left = on_grid(-ct / 2)
    else:
        ct_left = strap[0] - metal5[0]
    ct_mim = (ct_left, near - plate[1])
    ct_top = place_mim(cell, part, plate, *ct_mim)
    ct_bottom = (ct_mim[0] + metal5[0], ct_mim[1] + metal5[1], ct_mim[0] + metal5[2], ct_mim[1] + metal5[3])
    box(cell, TOPMETAL2, strap[0], pin_edge, strap[1], ct_top[3])
    cuts(cell, TOPVIA2, max(strap[0], ct_top[0]), near, min(strap[1], ct_top[2]), ct_top[3])

    # ARRAY
    # Placed so that the bottom collector comes down onto an island clear of Ct's plates.
    reach = CUTS[TOPVIA1][3] - 0.1
    island_left = max(ct_bottom[2] + METAL5_SPACE, ct_top[2] + TOPMETAL1_SPACE + reach)
    depth = array_depth(finger, ARRANGEMENT)
    if landing != "centre":
        # nothing outward of Ct's Metal5, where the open ring has no bar
        widest = max(value["w"] for value in resistors.values())
        to_finger_end = ISLAND / 2 - COLLECTOR_OFFSET - COLLECTOR / 2
        island_left = max(island_left, ct_bottom[0] - to_finger_end + max(
            depth + COLLECTOR_OFFSET + COLLECTOR,
            depth / 2 + (len(RESISTOR_ORDER) // 2) * RESISTOR_PITCH + widest / 2 + RPPD_MARGIN))
    island_left = on_grid(island_left)
    geometry = nmos_geometry(finger, size["length"])
    draw = draw_rows if ARRANGEMENT == "rows" else draw_stack
    array, found = draw(layout, f"{name}_stack", geometry, fingers, finger)
    x_b = on_grid(island_left + ISLAND / 2 - COLLECTOR_OFFSET - COLLECTOR / 2)
    x_a = x_b - depth
    y_0 = on_grid(ct_bottom[3] + ARRAY_GAP)
    place(cell, array, x_a, y_0, pya.Trans.M45)
    parts = {key: (x_a + y0, y_0 + x0, x_a + y1, y_0 + x1) for key, (x0, y0, x1, y1) in found.items()}
    centre = (x_a + x_b) / 2

    # Ct's Metal5 up to the top collector
    collector = parts["top"]
    box(cell, METAL5, collector[0], ct_bottom[3] - 0.5, collector[2], collector[1])
    if collector[0] < ct_bottom[0]:
        box(cell, METAL5, collector[0], ct_bottom[3] - 0.5, ct_bottom[0] + 0.5, ct_bottom[3])

    # ISLAND AND Cb
    # Cb is level with the island, so that its TopMetal1 runs straight over and covers little
    # of its grounded plate, because that overlap would sit across Cb and enlarge it.
    collector = parts["bottom"]
    island = (island_left, y_0 - ISLAND_GAP - ISLAND, island_left + ISLAND, y_0 - ISLAND_GAP)
    box(cell, METAL5, *island)
    box(cell, METAL5, collector[0], island[3] - 0.5, collector[2], collector[1])
    cuts(cell, TOPVIA1, island[0] - reach, island[1] - reach, island[2] + reach, island[3] + reach)
    part, _, cb_metal5 = mim(cell, cb)
    cb_margin = on_grid(max(0.06, (TOPMETAL1_SPACE - cb) / 2 + GRID))
    cb_left = on_grid(island[2] + METAL5_SPACE - cb_metal5[0])
    centre_y = (island[1] + island[3]) / 2
    cb_mim = (cb_left, on_grid(centre_y - cb / 2))
    place(cell, part, *cb_mim)
    cb_plate = (cb_left + cb_metal5[0], cb_mim[1] + cb_metal5[1], cb_left + cb_metal5[2], cb_mim[1] + cb_metal5[3])
    half = max(cb / 2 + cb_margin, ISLAND / 2 + reach)
    box(cell, TOPMETAL1, island[0] - reach, on_grid(centre_y - half), cb_left + cb + cb_margin, on_grid(centre_y + half))

    # RESISTORS
    # Straight rppd along y above the array, gate resistors outside, each lower head near
    # the end of the array that its node leaves from.
    line_low = parts["gate1"][1] + CONTACT_PAD / 2
    line_high = line_low + LINE_STEP
    body_y = on_grid(line_high + RESISTOR_LIFT)
    columns = {resistor: on_grid(centre + (index - 2) * RESISTOR_PITCH) for index, resistor in enumerate(RESISTOR_ORDER)}
    heads, bodies = {}, []
    for resistor, x in columns.items():
        width, length = resistors[resistor]["w"], resistors[resistor]["l"]
        part = pcell(layout, "rppd", {"w": um(width), "l": um(length), "b": "0"})
        outline = part.bbox()
        left = on_grid(x - width / 2)
        place(cell, part, left, body_y)
        pads = [(left + a, body_y + b, left + c, body_y + d) for a, b, c, d in shapes_um(part, METAL1)]
        if len(pads) != 2:
            raise LayoutError(f"{name}: the rppd PCell drew {len(pads)} Metal1 heads")
        heads[resistor] = sorted(pads, key=lambda pad: pad[1])
        bodies.append((left + outline.left / 1000, body_y + outline.bottom / 1000,
                       left + outline.right / 1000, body_y + outline.top / 1000))

    # gate lines on Metal1 from the contact pads, as high as the pads to leave no notch
    for resistor, role in (("xrg1", "gate1"), ("xrg2", "gate2")):
        pad, x = parts[role], columns[resistor]
        box(cell, METAL1, min(pad[0], x - WIRE_METAL1 / 2), pad[1], max(pad[2], x + WIRE_METAL1 / 2), pad[3])
        box(cell, METAL1, x - WIRE_METAL1 / 2, pad[1], x + WIRE_METAL1 / 2, heads[resistor][0][3])

    # node lines on Metal2, middle below top and bottom
    half = WIRE_METAL2 / 2
    for resistor, role, level in (("xrm", "middle", line_low), ("xrt", "top", line_high), ("xrb", "bottom", line_high)):
        start, x = parts[role], columns[resistor]
        x_node = (start[0] + start[2]) / 2
        head = heads[resistor][0]
        box(cell, METAL2, x_node - half, start[3] - half, x_node + half, level + half)
        box(cell, METAL2, min(x_node, x) - half, level - half, max(x_node, x) + half, level + half)
        box(cell, METAL2, x - half, level - half, x + half, head[3])
        box(cell, METAL2, *head)
        via1_pad(cell, x, (head[1] + head[3]) / 2)

    # FAR ENDS
    # bias joined on Metal1, gate on Metal2 over it
    far = {resistor: pads[1] for resistor, pads in heads.items()}
    bias_top = max(far[resistor][3] for resistor in ("xrt", "xrm", "xrb"))
    for resistor in ("xrt", "xrm", "xrb"):
        box(cell, METAL1, far[resistor][0], far[resistor][1], far[resistor][2], bias_top)
    bias_bar = box(cell, METAL1, far["xrt"][0], bias_top - 0.3, far["xrb"][2], bias_top)
    gate_top = max(far[resistor][3] for resistor in ("xrg1", "xrg2"))
    for resistor in ("xrg1", "xrg2"):
        cuts(cell, VIA1, *far[resistor])
        box(cell, METAL2, far[resistor][0], far[resistor][1], far[resistor][2], gate_top)
    gate_bar = box(cell, METAL2, far["xrg1"][0], gate_top - 0.3, far["xrg2"][2], gate_top)

    # DRIVE RISER PADS, both on Metal3
    x = columns["xrm"]
    bias_pad = (x - RISER[0] / 2, gate_bar[3] + RISER_GAP, x + RISER[0] / 2, gate_bar[3] + RISER_GAP + RISER[1])
    box(cell, METAL1, x - WIRE_METAL1 / 2, bias_bar[1], x + WIRE_METAL1 / 2, bias_pad[3])
    stack(cell, METAL1, METAL3, bias_pad)
    x = columns["xrg1"]
    gate_pad = (x - RISER[0] / 2, gate_bar[1], x + RISER[0] / 2, gate_bar[1] + RISER[1])
    stack(cell, METAL2, METAL3, gate_pad)

    body = [ct_bottom, cb_plate, island, parts["top"], parts["bottom"], bias_pad] + bodies
    return cell, {"near": near, "body": bounds(body), "plate": ct_top, "pin": pin, "strap": strap,
                  "open": landing != "centre", "cb_plate": cb_plate, "cb_left": cb_left,
                  "cb_side": cb, "lowest": min(item[1] for item in (ct_bottom, cb_plate, island)),
                  "gate_pad": gate_pad, "bias_pad": bias_pad}


def finish_unit(layout, cell, notes, floor):
    """Substrate ring, ground rail, Cb's ground and the drive riser stubs."""
    # A ring open on the outer side stops its bars at the body's outer edge, since the
    # inner bar and the near and far bars hold every N+ of the unit well within LU.b.
    body = notes["body"]
    inner = tuple(on_grid(value) for value in (body[0] - RING_CLEAR, floor, body[2] + RING_CLEAR, body[3] + RING_CLEAR))
    start = on_grid(min(body[0], notes["strap"][0]) + TIE_PSD) if notes["open"] else inner[0] - RING_WIDTH
    ring = [(start, inner[1] - RING_WIDTH, inner[2] + RING_WIDTH, inner[1]),
            (start, inner[3], inner[2] + RING_WIDTH, inner[3] + RING_WIDTH),
            (inner[2], inner[1] + RING_GAP, inner[2] + RING_WIDTH, inner[3] - RING_GAP)]
    if not notes["open"]:
        ring.append((inner[0] - RING_WIDTH, inner[1] + RING_GAP, inner[0], inner[3] - RING_GAP))
        box(cell, METAL1, inner[0] - RING_WIDTH, inner[1] - RING_WIDTH, inner[0], inner[3] + RING_WIDTH)
    for x0, y0, x1, y1 in ring:
        place(cell, pcell(layout, "ptap1", {"w": um(x1 - x0), "l": um(y1 - y0)}), x0, y0)
    box(cell, METAL1, inner[2], inner[1] - RING_WIDTH, inner[2] + RING_WIDTH, inner[3] + RING_WIDTH)
    box(cell, METAL1, *ring[0])
    box(cell, METAL1, *ring[1])
    ground = (ring[0][0], ring[0][1] + 0.1, ring[0][2], ring[0][3] - 0.1)
    box(cell, METAL2, *ground)
    cuts(cell, VIA1, *ground)

    # Cb's grounded plate down to the ring
    middle_x = on_grid(notes["cb_left"] + notes["cb_side"] / 2)
    drop = (middle_x - 0.5, ground[1], middle_x + 0.5, notes["cb_plate"][1])
    box(cell, METAL5, *drop)
    stack(cell, METAL2, METAL5, (drop[0], ground[1], drop[2], ground[3]))

    # riser stubs out past the far ring bar
    stub = ring[1][3] + RISER_REACH
    risers = {}
    for drive in ("gate", "bias"):
        pad = notes[f"{drive}_pad"]
        risers[drive] = box(cell, METAL3, pad[0], pad[1], pad[2], stub)
    notes |= {"ground": ground, "risers": risers}


# BANK

def build():
    if TOP not in PLACEMENT:
        raise LayoutError(f"the script places the banks {', '.join(PLACEMENT)}, not {TOP}")
    if ARRANGEMENT not in STACKS:
        raise LayoutError(f"stack={ARRANGEMENT} is none of {', '.join(STACKS)}")
    targets = read_layout_targets(TARGETS)
    params, ports, units, centre = read_bank()
    run, strap_width = targets["tap_run_um"], targets["tap_run_width_um"]
    # the half arm of the same solve as the sizes
    half_arm = f"{TOP.rsplit('_', 1)[-1]}_half_arm"
    if not params.get(half_arm, 0) > 0:
        raise LayoutError(f"the netlists of {TOP} hold no positive .param {half_arm}")
    targets["half_arm_um"] = params[half_arm] * 1e6

    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(TOP)

    # Every strap is drawn from the line's edge, at half the strap width. Where two straps leave
    # one tap, one on each side, their pins stop short of the line axis so that they stay TM2.b
    # apart, and the ring line joins them outside the core.
    positions = [tap_position(params, unit["tap"]) for unit in units]
    shared = len(set(positions)) < len(positions)
    pin_start = TOPMETAL2_SPACE / 2 if shared else -strap_width / 2

    cells, placements = {}, []
    for unit, x in zip(units, positions):
        if unit["landing"] not in LANDINGS:
            raise LayoutError(f"{TOP}: landing {unit['landing']} of group {unit['group']} is none of {LANDINGS}")
        key = repr((unit["size"], unit["landing"]))
        if key not in cells:
            cells[key] = draw_unit(layout, f"{TOP}_{unit['name']}", unit["size"], run, strap_width, unit["landing"],
                                   pin_start)
        placements.append((unit, key, x, unit["side"]))

    floor = on_grid(min(min(notes["near"] - FLOOR_DROP, notes["lowest"] - METAL5_CLEAR) for _, notes in cells.values()))
    for cell, notes in cells.values():
        finish_unit(layout, cell, notes, floor)

    # PLACEMENT
    # Units at a tap_*2 mirror those at the matching tap_*1, so every body lies towards the arm centre.
    runs, extents, sides, drawn, pins = {}, [], {}, [], {}
    for unit, key, x, sign in placements:
        cell, notes = cells[key]
        flip_x, flip_y = x > 0, sign < 0
        transform = pya.Trans(pya.Trans.R180 if flip_x and flip_y else pya.Trans.M90 if flip_x else
                              pya.Trans.M0 if flip_y else pya.Trans.R0, pya.Vector(nm(x), 0))
        top.insert(pya.CellInstArray(cell.cell_index(), transform))
        runs[unit["name"]] = notes["near"] - notes["pin"][3]
        pin = pya.Box(*(nm(value) for value in notes["pin"])).transformed(transform)
        pins[unit["tap"]] = (pin.left / 1000, pin.bottom / 1000, pin.right / 1000, pin.top / 1000)
        extent = cell.bbox().transformed(transform)
        extents.append(extent)
        sides.setdefault(sign, []).append((unit, notes, transform))

        outline = cell.bbox()
        reach = Reach(inner=outline.right / 1000, outer=-outline.left / 1000)
        size = unit["size"]
        model = unit_reach(size["ng"], size["finger"], size["ct_side"], size["cb_side"], unit["landing"], strap_width,
                           ARRANGEMENT)
        if reach.inner > model.inner + 1e-6 or reach.outer > model.outer + 1e-6:
            raise LayoutError(f"{unit['name']} is drawn {reach.inner:.3f} um inward and {reach.outer:.3f} um outward of "
                              f"its tap, beyond the footprint model's {model.inner:.3f} and {model.outer:.3f} um; "
                              "ringfilter/footprint.py no longer follows this drawing")
        drawn.append(Placement(unit["name"], x, sign, reach))
        print(f"{TOP}: {unit['name']} at {unit['tap']} ({x:+.2f} um), side {sign:+d}, {unit['landing']}, "
              f"reach {reach.inner:.2f} um inward and {reach.outer:.2f} um outward (model {model.inner:.2f} and "
              f"{model.outer:.2f})")
    try:
        check_bank(drawn, targets["half_arm_um"])
    except FootprintError as error:
        raise LayoutError(f"as drawn, {error}") from None

    # reach checks
    for cell, _ in cells.values():
        lowest = min(cell.bbox_per_layer(layout.layer(*layer)).bottom for layer in AXIS_LAYERS) / 1000
        if lowest < AXIS_CLEAR:
            raise LayoutError(f"{cell.name}: a tap run of {run:g} um leaves the unit {lowest:.2f} um from the line axis, "
                              f"so it cannot be reached within that run (at least {AXIS_CLEAR:g} um is needed)")
    corner = on_grid(-centre["side"] / 2)
    inner_reach = min(0 if extent.left < 0 < extent.right else min(abs(extent.left), abs(extent.right))
                      for extent in extents) / 1000
    if inner_reach < -corner + METAL5_SPACE + CENTRE_CLEAR:
        raise LayoutError(f"a unit reaches {inner_reach:.2f} um from the arm centre, into the centre capacitor at {centre['tap']}")

    # CENTRE CAPACITOR Cm
    part, plate, _ = mim(top, centre["side"])
    cover = place_mim(top, part, plate, corner, corner)

    # RF TAPS on TopMetal2, each at its strap's near end
    # The centre tap is no wider than Cm's plate, since the line covers it and carries its own capacitance.
    half = max((cover[2] - cover[0]) / 2, TOPMETAL2_WIDTH / 2)
    pins[centre["tap"]] = (-half, -half, half, half)
    for label, pin in pins.items():
        box(top, TOPMETAL2, *pin)
        box(top, TOPMETAL2_PIN, *pin)
        top.shapes(layout.layer(*TOPMETAL2_LABEL)).insert(pya.Text(label, nm((pin[0] + pin[2]) / 2), nm((pin[1] + pin[3]) / 2)))
    pins = set(pins)
    cuts(top, TOPVIA2, *cover)

    # GROUND AND DRIVES on Metal2, all leaving at the left edge, no farther out than the arm's end
    # Cm's grounded plate joins the ground rails, which run along the units' near ring sides.
    left = max(min(extent.left for extent in extents) / 1000 - 1.0, -math.floor(targets["half_arm_um"] / GRID) * GRID)
    right = -left
    ground_name = centre["vss"]
    rails = []
    labels = {}
    for sign, members in sorted(sides.items()):
        ground = members[0][1]["ground"]
        rail = box(top, METAL2, left, sign * ground[1], right, sign * ground[3])
        rails.append(rail)
        labels.setdefault(ground_name, rail)
        level = max(notes["risers"]["gate"][3] for _, notes, _ in members)
        nets = {}
        for unit, _, _ in members:
            for net in (unit["gate"], unit["bias"]):
                nets.setdefault(net, unit["group"])

        # A held drive line beside another group's moving one is kicked past its rail, so a
        # ground shield runs between the buses of two groups.
        buses, previous = {}, None
        for net, group in nets.items():
            if net in labels:
                raise LayoutError(f"{net} drives units on both sides of the line axis, and each side has its own buses")
            if previous not in (None, group):
                low = level + BUS_SPACE
                level = low + BUS_WIDTH
                rails.append(box(top, METAL2, left, sign * low, right, sign * level))
            low = level + BUS_SPACE
            level = low + BUS_WIDTH
            buses[net] = box(top, METAL2, left, sign * low, right, sign * level)
            labels[net] = buses[net]
            previous = group
        for unit, notes, transform in members:
            for drive in ("gate", "bias"):
                riser = pya.Box(*(nm(value) for value in notes["risers"][drive])).transformed(transform)
                bus = buses[unit[drive]]
                x0, x1 = riser.left / 1000, riser.right / 1000
                box(top, METAL3, x0, riser.top / 1000 if sign > 0 else riser.bottom / 1000, x1, bus[3] if sign > 0 else bus[1])
                cuts(top, VIA2, x0, bus[1], x1, bus[3])

    # rails and shields tied at the arm centre through Cm's ground drop
    reach = max(abs(value) for rail in rails for value in (rail[1], rail[3]))
    drop = box(top, METAL5, -1.0, -reach if -1 in sides else 0.0, 1.0, reach if 1 in sides else 0.0)
    for rail in rails:
        stack(top, METAL2, METAL5, (drop[0], rail[1], drop[2], rail[3]))
    for label, area in labels.items():
        width = area[3] - area[1]
        box(top, METAL2_PIN, left, area[1], left + width, area[3])
        top.shapes(layout.layer(*METAL2_LABEL)).insert(pya.Text(label, nm(left + width / 2), nm((area[1] + area[3]) / 2)))
        pins.add(label)

    missing = [port for port in ports if port not in pins]
    if missing:
        raise LayoutError(f"{BANK_NETLIST}: ports {' '.join(missing)} of {TOP} are drawn nowhere")
    return layout, top, runs


def main():
    try:
        layout, top, runs = build()
    except (LayoutError, NetlistError) as error:
        sys.stderr.write(f"{TOP}: {error}\n")
        sys.exit(1)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    OUTPUT.with_suffix(".runs.txt").write_text("".join(f"{name} = {value:.3f}\n" for name, value in runs.items()))
    bbox = top.bbox()
    print(f"{TOP}: wrote {OUTPUT}, {bbox.width() / 1000:.2f} x {bbox.height() / 1000:.2f} um")


main()
