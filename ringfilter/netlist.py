import ast
import math
import operator
import os
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

# Kit devices are leaves, and every other subcircuit is opened.
CLASSES = (
    ("mos", re.compile(r"sg13_(lv|hv)_[np]mos")),
    ("mim", re.compile(r"cap_\w*cmim|rfcmim")),
    ("resistor", re.compile(r"rppd|rsil|rhigh")),
    ("wire", re.compile(r"cparasitic")),
    ("diode", re.compile(r"dp?antenna|diodev(dd|ss)_\w+|schottky_nbl1")),
    ("bipolar", re.compile(r"npn13g2\w*|pnpmpa")),
)
KIT_CLASSES = tuple(name for name, _ in CLASSES)
PRIMITIVE_NODES = {"r": 2, "c": 2, "l": 2, "d": 2, "m": 4}
GROUND = {"0", "gnd"}


class NetlistError(Exception):
    pass


class Device(NamedTuple):
    kind: str          # a kit class, or "passive" for an ideal R, C or L
    model: str
    path: str          # instance path from the top, as ngspice names it
    nodes: list        # hierarchical node names, ground as "0"
    cells: tuple       # subcircuits walked from the DUT down to the device


def device_class(model):
    for name, pattern in CLASSES:
        if pattern.fullmatch(model):
            return name
    return None


# NETLIST

def logical_lines(path, seen=()):
    """The deck's lines with continuations joined, comments and control blocks dropped, includes read in."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"missing netlist file {path}")
    raw = path.read_text(errors="replace").split("\n")
    joined = []
    for line in raw[1:] if not seen else raw:
        line = re.sub(r"(\s\$|;).*", "", line).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())

    inside_control = False
    for line in joined:
        word = line.split()[0].lower()
        if word == ".control":
            inside_control = True
        elif word == ".endc":
            inside_control = False
        elif inside_control:
            continue
        elif word in (".include", ".inc"):
            name = line.split(None, 1)[1].strip().strip("'\"")
            other = (path.parent / os.path.expandvars(name)).resolve()
            if "/libs.tech/" in str(other):
                continue
            if other not in seen:
                yield from logical_lines(other, (*seen, path))
        else:
            yield line


def read_netlist(path):
    """{subckt: (ports, elements)} and the top-level elements; an element is (name, nodes, model)."""
    subckts, top, stack = {}, [], []
    for line in logical_lines(path):
        words = re.sub(r"\s*=\s*", "=", line).lower().split()
        first = words[0]
        if first == ".subckt":
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            stack.append((words[1], ports, []))
        elif first == ".ends":
            if not stack:
                raise NetlistError(f"unmatched .ends in {path}")
            name, ports, elements = stack.pop()
            subckts[name] = (ports, elements)
        elif first.startswith("."):
            continue
        else:
            element = parse_element(words)
            if element:
                (stack[-1][2] if stack else top).append(element)
    if stack:
        raise NetlistError(f".subckt {stack[-1][0]} has no .ends")
    return subckts, top


def parse_element(words):
    name = words[0]
    plain = [word for word in words[1:] if "=" not in word and word != "params:"]
    if name[0] == "x":
        if len(plain) < 2:
            raise NetlistError(f"cannot read instance {name}")
        return name, plain[:-1], plain[-1]
    count = PRIMITIVE_NODES.get(name[0])
    if count is None:
        return None
    if len(plain) < count:
        raise NetlistError(f"cannot read element {name}")
    return name, plain[:count], "primitive_" + name[0]


def top_instance(subckts, top, dut):
    """The single top-level instance of the subcircuit dut: its name, its ports mapped to the top's
    nodes, and the definition's elements."""
    duts = [element for element in top if element[2] == dut]
    if len(duts) != 1:
        raise NetlistError(f"expected exactly one instance of {dut} at the top, found {len(duts)}")
    name, nodes, model = duts[0]
    if model not in subckts:
        raise NetlistError(f"no definition of subcircuit {model} used by {name}")
    ports, elements = subckts[model]
    if len(ports) != len(nodes):
        raise NetlistError(f"{name} connects {len(nodes)} nodes to {model}, which has {len(ports)} ports")
    return name, dict(zip(ports, nodes)), elements


def flatten(subckts, top, dut):
    """Every leaf device below the single top-level instance of the subcircuit dut."""
    name, mapping, _ = top_instance(subckts, top, dut)
    devices = []

    def walk(path, model, nodes, cells):
        if model not in subckts:
            raise NetlistError(f"no definition of subcircuit {model} used by {path}")
        ports, elements = subckts[model]
        if len(ports) != len(nodes):
            raise NetlistError(f"{path} connects {len(nodes)} nodes to {model}, which has {len(ports)} ports")
        mapping = dict(zip(ports, nodes))
        cells = (*cells, model)

        def resolve(node):
            return "0" if node in GROUND else mapping.get(node, f"{path}.{node}")

        for name, local, inner in elements:
            where = f"{path}.{name}"
            actual = [resolve(node) for node in local]
            kind = device_class(inner) or ("passive" if inner.startswith("primitive_") and inner[-1] in "rcl" else None)
            if inner.startswith("primitive_m"):
                kind = "mos"
            if kind:
                devices.append(Device(kind, inner, where, actual, cells))
            elif not inner.startswith("primitive_"):
                walk(where, inner, actual, cells)

    walk(name, dut, ["0" if node in GROUND else node for node in mapping.values()], ())
    return devices


# PARAMETERS
# .param values and subcircuit parameters, as the drawn banks need them. Names are
# case-insensitive, numbers take SPICE's scale suffixes, and an expression in braces may use
# + - * / **, parentheses and the functions below.

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*(?![\w.])")
FUNCTIONS = {"floor": math.floor, "ceil": math.ceil, "sqrt": math.sqrt, "abs": abs, "min": min, "max": max,
             "exp": math.exp, "log": math.log, "int": int}
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


class Element(NamedTuple):
    name: str
    nodes: list
    model: str          # a subcircuit, or primitive_r and the like
    parameters: dict    # name: text as written


class Subcircuit(NamedTuple):
    name: str
    ports: list
    defaults: dict      # name: text as written
    elements: dict      # instance name: Element


class Library(NamedTuple):
    params: dict        # name: value of every top-level .param, in file order
    subckts: dict       # name: Subcircuit


def evaluate(text, scope):
    """The value of a number, a parameter name or an {expression} over the names in scope."""
    source = text.strip().lower()
    if source.startswith("{") and source.endswith("}"):
        source = source[1:-1].strip()
    source = NUMBER.sub(lambda match: f"({float(match[1]) * SCALES.get(match[2], 1.0)!r})", source).replace("^", "**")
    try:
        tree = ast.parse(source, mode="eval")
    except SyntaxError:
        raise NetlistError(f"cannot read the value '{text}'") from None

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) and not isinstance(node.value, bool):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in scope:
                raise NetlistError(f"'{text}' names {node.id}, which is no parameter here")
            return scope[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.operand))
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS
                and not node.keywords):
            return float(FUNCTIONS[node.func.id](*(value(argument) for argument in node.args)))
        raise NetlistError(f"cannot read the value '{text}'")

    try:
        result = value(tree)
    except (ArithmeticError, ValueError, TypeError):
        raise NetlistError(f"cannot evaluate '{text}'") from None
    if not math.isfinite(result):
        raise NetlistError(f"'{text}' is not finite")
    return result


def split_words(line):
    """Words of a card, with name=value kept together and braces kept whole."""
    words, current, depth = [], "", 0
    for character in re.sub(r"\s*=\s*", "=", line.strip()):
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
        if character.isspace() and depth == 0:
            if current:
                words.append(current)
            current = ""
        else:
            current += character
    if depth != 0:
        raise NetlistError(f"unbalanced braces in '{line.strip()}'")
    return words + ([current] if current else [])


def assignments(words, where):
    found = {}
    for word in words:
        name, equals, text = word.partition("=")
        if not equals or not name or not text:
            raise NetlistError(f"{where}: '{word}' is not name=value")
        found[name.lower()] = text
    return found


def read_library(path):
    """Top-level .param values and every subcircuit with its defaults and instance parameters."""
    params, subckts, inside = {}, {}, None
    for line in logical_lines(path):
        words = split_words(line)
        first = words[0].lower()
        plain = [word.lower() for word in words[1:] if "=" not in word and word.lower() != "params:"]
        named = [word for word in words[1:] if "=" in word]
        if first == ".subckt":
            if inside or not plain:
                raise NetlistError(f"{path}: cannot read '{line}'")
            inside = Subcircuit(plain[0], plain[1:], assignments(named, f".subckt {plain[0]}"), {})
        elif first == ".ends":
            if inside is None:
                raise NetlistError(f"unmatched .ends in {path}")
            subckts[inside.name] = inside
            inside = None
        elif first == ".param":
            if inside:
                raise NetlistError(f"a .param inside .subckt {inside.name}, which this reader does not scope")
            for name, text in assignments(words[1:], ".param").items():
                params[name] = evaluate(text, params)
        elif first.startswith("."):
            continue
        elif inside:
            element = parse_element([word.lower() for word in words if "=" not in word])
            if element and element[0] in inside.elements:
                raise NetlistError(f".subckt {inside.name} holds two elements named {element[0]}")
            if element:
                inside.elements[element[0]] = Element(*element, assignments(named, f"{inside.name}.{element[0]}"))
    if inside:
        raise NetlistError(f".subckt {inside.name} has no .ends")
    return Library(params, subckts)


def instance_scope(definition, passed, caller, where):
    """Parameters inside one instance: the caller's scope, the subcircuit's defaults, then the instance's own."""
    scope = dict(caller)
    for name, text in definition.defaults.items():
        scope[name] = evaluate(text, caller)
    for name, text in passed.items():
        if name not in definition.defaults:
            raise NetlistError(f"{where}: {definition.name} has no parameter {name}")
        scope[name] = evaluate(text, caller)
    return scope


# RAW FILE

def read_raw(path):
    """The vectors of a real binary ngspice raw file, by lower-case name, with time first."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"missing raw file {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise NetlistError(f"{path} is not a binary raw file")
    header = data[:marker].decode("latin-1").split("\n")
    names, count, points, flags, listing = [], None, None, "", False
    try:
        for line in header:
            if line.startswith("No. Variables:"):
                count = int(line.split(":")[1])
            elif line.startswith("No. Points:"):
                points = int(line.split(":")[1])
            elif line.startswith("Flags:"):
                flags = line.split(":")[1].strip()
            elif line.startswith("Variables:"):
                listing = True
            elif listing and line.strip():
                names.append(line.split()[1].lower())
    except (ValueError, IndexError):
        raise NetlistError(f"cannot read the header of {path}") from None
    if count is None or points is None or len(names) != count or "complex" in flags:
        raise NetlistError(f"cannot read the header of {path}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count * points:
        raise NetlistError(f"{path} is truncated")
    table = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    if not names or names[0] != "time" or not np.all(np.isfinite(table)):
        raise NetlistError(f"{path} holds no clean transient")
    return {name: table[:, index] for index, name in enumerate(names)}


def voltage(raw, node):
    if node == "0":
        return np.zeros_like(raw["time"])
    vector = raw.get(f"v({node})")
    if vector is None:
        raise NetlistError(f"node {node} is not in the raw file")
    return vector


def terminal_spread(raw, device):
    """The device's voltage across its terminals, largest minus smallest, at every time point."""
    terminals = np.array([voltage(raw, node) for node in device.nodes])
    return terminals.max(axis=0) - terminals.min(axis=0)


def device_voltages(raw, devices):
    """{class: (largest voltage across any two terminals, device path)} over the whole transient."""
    worst = {}
    for device in devices:
        spread = float(np.max(terminal_spread(raw, device)))
        if spread > worst.get(device.kind, (-1.0, ""))[0]:
            worst[device.kind] = (spread, device.path)
    return worst


# TUNING UNITS

ARM_BANKS = ("arm_bank_z1", "arm_bank_z2")
UNIT_CELLS = ("tuning_unit", "tuning_unit_core")
STACK_MODEL = "sg13_lv_nmos"

# A stack node keeps its schematic name in both views: xb1.top in the schematic, xb1_top
# once the extraction has flattened the bank.
STACK_NODE = re.compile(r"(?P<unit>.+)[._](?P<role>top|middle|bottom|gate1|gate2)")
STACK_ROLES = {"upper": ("gate1", {"top", "middle"}), "lower": ("gate2", {"middle", "bottom"})}


class StackUnit(NamedTuple):
    name: str          # bank instance path and the unit's name inside it
    nodes: dict        # top, middle, bottom, gate1 and gate2, as hierarchical node names
    fingers: dict      # upper and lower: the devices of each, one per drawn finger after extraction

    def stack(self):
        """(drain, gate, source) of the upper and the lower device."""
        nodes = self.nodes
        return [(nodes["top"], nodes["gate1"], nodes["middle"]), (nodes["middle"], nodes["gate2"], nodes["bottom"])]


def bank_path(device, banks=ARM_BANKS):
    """Instance path of the arm bank that holds the device, or None."""
    parts = device.path.split(".")
    for index, cell in enumerate(device.cells):
        if cell in banks:
            return ".".join(parts[:index + 1])
    return None


def stack_units(devices, banks=ARM_BANKS):
    """Every tuning unit below an arm bank, schematic or flat extracted, found from its stack's node names."""
    units = {}
    for device in devices:
        if device.model != STACK_MODEL:
            continue
        bank = bank_path(device, banks)
        if bank is None:
            continue
        named = {}
        for node in device.nodes[:3]:
            local = node[len(bank) + 1:] if node.startswith(bank + ".") else None
            match = STACK_NODE.fullmatch(local) if local else None
            if not match:
                raise NetlistError(f"{device.path} in {bank} has node {node}, which is no unit's "
                                   "top, middle, bottom, gate1 or gate2")
            named[match["role"]] = (match["unit"], node)
        owners = {unit for unit, _ in named.values()}
        if len(owners) != 1 or len(named) != 3:
            raise NetlistError(f"{device.path} joins nodes of {sorted(owners)} in a way no stack device does")
        channel = {role for role in named if role not in ("gate1", "gate2")}
        for position, (gate, pair) in STACK_ROLES.items():
            if gate in named and channel == pair:
                break
        else:
            raise NetlistError(f"{device.path} sits between {sorted(named)}, not across one half of a stack")
        name = f"{bank}.{owners.pop()}"
        unit = units.setdefault(name, StackUnit(name, {}, {"upper": [], "lower": []}))
        for role, (_, node) in named.items():
            unit.nodes[role] = node
        unit.fingers[position].append(device)

    for unit in units.values():
        missing = [position for position, found in unit.fingers.items() if not found]
        if missing:
            raise NetlistError(f"unit {unit.name} has no {' or '.join(missing)} stack device")
    return sorted(units.values(), key=lambda unit: unit.name)


def schematic_unit_count(path, top_cell, banks=ARM_BANKS, unit_cells=UNIT_CELLS):
    """Tuning units that the schematic netlist places in the arm banks of top_cell."""
    subckts, _ = read_netlist(path)
    if top_cell not in subckts:
        raise NetlistError(f"no subcircuit {top_cell} in {path}")
    def units_below(model):
        if model not in subckts:
            raise NetlistError(f"no definition of {model} in {path}")
        return sum(1 if inner in unit_cells else units_below(inner) if inner in subckts else 0
                   for _, _, inner in subckts[model][1])

    # A bank may hold its units through groups of its own, as the notch resonator does.
    count = sum(units_below(model) for _, _, model in subckts[top_cell][1] if model in banks)
    if count == 0:
        raise NetlistError(f"{top_cell} in {path} places no tuning unit in any of {', '.join(banks)}")
    return count


def checked_stack_units(devices, schematic, top_cell, banks=ARM_BANKS):
    """stack_units, failing unless they hold exactly two stack devices for each unit of the schematic."""
    units = stack_units(devices, banks)
    expected = schematic_unit_count(schematic, top_cell, banks)
    found = 2 * len(units)
    if found != 2 * expected:
        raise NetlistError(f"found {found} stack devices in {len(units)} units below the arm banks, "
                           f"where the schematic {schematic} has {expected} units ({2 * expected} devices)")
    return units
