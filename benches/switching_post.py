#!/usr/bin/env python3
"""Settling and device voltage of the switching bench, from the run's netlist and raw file."""

import os
import re
import sys
from pathlib import Path

import numpy as np

BAND = 0.05                  # settling band, V
CHANGES = 12                 # every ordered pair of distinct codes
SETTLED_TAIL = 0.25          # share of an interval that must be quiet at its end
TAIL_DRIFT = 0.01            # V, largest drift allowed in that tail
RAW_NAME = "switching.raw"
LIMITED = ("mos", "mim", "resistor", "wire", "diode", "bipolar")   # kit devices; ideal elements are only reported
LEVEL = 0.1                  # V, a clean unit is this close to its rails
DUT_CELL = "ring_filter"
UNIT_CELL = "tuning_unit"
CODE_SOURCES = ("code0_src", "code1_src")

# kit devices are leaves; every other subcircuit is opened
CLASSES = (
    ("mos", re.compile(r"sg13_(lv|hv)_[np]mos")),
    ("mim", re.compile(r"cap_\w*cmim|rfcmim")),
    ("resistor", re.compile(r"rppd|rsil|rhigh")),
    ("wire", re.compile(r"cparasitic")),
    ("diode", re.compile(r"dp?antenna|diodev(dd|ss)_\w+|schottky_nbl1")),
    ("bipolar", re.compile(r"npn13g2\w*|pnpmpa")),
)
PRIMITIVE_NODES = {"r": 2, "c": 2, "l": 2, "d": 2, "m": 4}
GROUND = {"0", "gnd"}


class Failure(Exception):
    pass


def device_class(model):
    for name, pattern in CLASSES:
        if pattern.fullmatch(model):
            return name
    return None


# NETLIST

def logical_lines(path, seen=()):
    """The deck's lines with continuations joined, comments and control blocks dropped, includes read in."""
    if not path.is_file():
        raise Failure(f"missing netlist file {path}")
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
                raise Failure(f"unmatched .ends in {path}")
            name, ports, elements = stack.pop()
            subckts[name] = (ports, elements)
        elif first.startswith("."):
            continue
        else:
            element = parse_element(words)
            if element:
                (stack[-1][2] if stack else top).append(element)
    if stack:
        raise Failure(f".subckt {stack[-1][0]} has no .ends")
    return subckts, top


def parse_element(words):
    name = words[0]
    plain = [word for word in words[1:] if "=" not in word and word != "params:"]
    if name[0] == "x":
        if len(plain) < 2:
            raise Failure(f"cannot read instance {name}")
        return name, plain[:-1], plain[-1]
    count = PRIMITIVE_NODES.get(name[0])
    if count is None:
        return None
    if len(plain) < count:
        raise Failure(f"cannot read element {name}")
    return name, plain[:count], "primitive_" + name[0]


def flatten(subckts, top):
    """Every leaf device below the DUT: (class, model, path, [hierarchical nodes]), and the tuning-unit MOS."""
    duts = [element for element in top if element[2] == DUT_CELL]
    if len(duts) != 1:
        raise Failure(f"expected exactly one instance of {DUT_CELL} at the top, found {len(duts)}")
    devices, unit_mos = [], []

    def walk(path, model, nodes, in_unit):
        if model not in subckts:
            raise Failure(f"no definition of subcircuit {model} used by {path}")
        ports, elements = subckts[model]
        if len(ports) != len(nodes):
            raise Failure(f"{path} connects {len(nodes)} nodes to {model}, which has {len(ports)} ports")
        mapping = dict(zip(ports, nodes))

        def resolve(node):
            return "0" if node in GROUND else mapping.get(node, f"{path}.{node}")

        for name, local, inner in elements:
            where = f"{path}.{name}"
            actual = [resolve(node) for node in local]
            kind = device_class(inner) or ("passive" if inner.startswith("primitive_") and inner[-1] in "rcl" else None)
            if inner.startswith("primitive_m"):
                kind = "mos"
            if kind:
                devices.append((kind, inner, where, actual))
                if kind == "mos" and in_unit:
                    unit_mos.append((where, actual))
            elif inner.startswith("primitive_"):
                continue
            else:
                walk(where, inner, actual, in_unit or inner == UNIT_CELL)

    name, nodes, model = duts[0]
    walk(name, model, ["0" if node in GROUND else node for node in nodes], False)
    if not unit_mos:
        raise Failure(f"no MOS found inside any {UNIT_CELL}")
    return devices, unit_mos


# RAW FILE

def read_raw(path):
    if not path.is_file():
        raise Failure(f"missing raw file {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise Failure(f"{path} is not a binary raw file")
    header = data[:marker].decode("latin-1").split("\n")
    names, count, points, flags, listing = [], None, None, "", False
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
    if count is None or points is None or len(names) != count or "complex" in flags:
        raise Failure(f"cannot read the header of {path}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count * points:
        raise Failure(f"{path} is truncated")
    table = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    if names[0] != "time" or not np.all(np.isfinite(table)):
        raise Failure(f"{path} holds no clean transient")
    return {name: table[:, index] for index, name in enumerate(names)}


def voltage(raw, node):
    if node == "0":
        return np.zeros_like(raw["time"])
    vector = raw.get(f"v({node})")
    if vector is None:
        raise Failure(f"node {node} is not in the raw file")
    return vector


# FIGURES

def device_voltages(raw, devices):
    worst = {}
    for kind, _, where, nodes in devices:
        terminals = np.array([voltage(raw, node) for node in nodes])
        spread = float(np.max(terminals.max(axis=0) - terminals.min(axis=0)))
        if spread > worst.get(kind, (-1.0, ""))[0]:
            worst[kind] = (spread, where)
    return worst


def code_changes(raw):
    """(time, code before, code after) of every change of the code sources."""
    time = raw["time"]
    level = float(voltage(raw, "vdd")[0]) / 2
    bits = [voltage(raw, name) > level for name in CODE_SOURCES]
    code = bits[0].astype(int) + 2 * bits[1].astype(int)
    steps = np.nonzero(np.diff(code))[0]
    changes = []
    for index in steps:
        start = time[index + 1]
        if changes and start - changes[-1][0] < 1e-9:
            changes[-1] = (changes[-1][0], changes[-1][1], int(code[index + 1]))
        else:
            changes.append((start, int(code[index]), int(code[index + 1])))
    return [change for change in changes if change[1] != change[2]]


def settling(raw, unit_mos, changes):
    time = raw["time"]
    nodes = sorted({node for _, actual in unit_mos for node in (actual[0], actual[1], actual[2])} - {"0"})
    waves = np.array([voltage(raw, node) for node in nodes])
    results = []
    ends = [change[0] for change in changes[1:]] + [time[-1]]
    for (start, before, after), end in zip(changes, ends):
        inside = np.nonzero((time >= start) & (time < end))[0]
        if len(inside) < 2:
            raise Failure(f"no points in the interval after the change at {start:g} s")
        final = waves[:, inside[-1]]
        off = np.abs(waves[:, inside] - final[:, None]) > BAND
        tail = time[inside] >= end - SETTLED_TAIL * (end - start)
        drift = float(np.max(np.abs(waves[:, inside[tail]] - final[:, None])))
        if drift > TAIL_DRIFT:
            print(f"change {before:02b} to {after:02b} still moving {drift * 1e3:.1f} mV at the end of its interval",
                  file=sys.stderr)
            results.append((before, after, end - start, None))
            continue
        late = np.nonzero(off.any(axis=0))[0]
        if len(late) == 0:
            results.append((before, after, 0.0, None))
            continue
        last = inside[late[-1]]
        node_index = int(np.nonzero(off[:, late[-1]])[0][0])
        results.append((before, after, time[min(last + 1, inside[-1])] - start, nodes[node_index]))
    return results


def unit_states(raw, unit_mos, changes):
    """Units on after each change, keyed by the final code, and the units caught between states."""
    time = raw["time"]
    supply = float(voltage(raw, "vdd")[0])
    ends = [change[0] for change in changes[1:]] + [time[-1]]
    units = {}
    for where, (drain, gate, source, _) in unit_mos:
        units.setdefault(where.rsplit(".", 1)[0], []).append((drain, gate, source))
    on, unclean = {}, 0
    for (_, _, after), end in zip(changes, ends):
        index = int(np.searchsorted(time, end)) - 1
        count = 0
        for devices in units.values():
            gates = [voltage(raw, node)[index] for _, node, _ in devices]
            channel = [voltage(raw, node)[index] for drain, _, source in devices for node in (drain, source)]
            if min(gates) > supply - LEVEL and max(channel) < LEVEL:
                count += 1
            elif not (max(gates) < LEVEL and min(channel) > supply - LEVEL):
                unclean += 1
        on[after] = count
    return on, unclean, len(units)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    deck = folder / (sys.argv[1] if len(sys.argv) > 1 else "run.sp")
    raw_path = folder / RAW_NAME
    subckts, top = read_netlist(deck)
    devices, unit_mos = flatten(subckts, top)
    if raw_path.is_file() and raw_path.stat().st_mtime < deck.stat().st_mtime:
        raise Failure(f"{raw_path} is older than the deck, so it is not this run's")
    raw = read_raw(raw_path)

    changes = code_changes(raw)
    pairs = {(before, after) for _, before, after in changes}
    if len(changes) != CHANGES or len(pairs) != CHANGES:
        raise Failure(f"expected the {CHANGES} ordered code changes once each, found {len(changes)} changes")
    results = settling(raw, unit_mos, changes)
    for before, after, seconds, node in results:
        print(f"settling_{before:02b}_to_{after:02b}_us = {seconds * 1e6:.4f}")
    before, after, seconds, node = max(results, key=lambda result: result[2])
    print(f"settling_us = {seconds * 1e6:.4f}")
    if node:
        print(f"slowest change {before:02b} to {after:02b}, last at {node}", file=sys.stderr)

    on, unclean, total = unit_states(raw, unit_mos, changes)
    for code in sorted(on):
        print(f"units_on_{code:02b} = {on[code]}")
    print(f"units_unclean = {unclean}")

    worst = device_voltages(raw, devices)
    for kind, (volts, where) in sorted(worst.items()):
        print(f"device_voltage_{kind}_v = {volts:.5f}")
    limited = {kind: value for kind, value in worst.items() if kind in LIMITED}
    if not limited:
        raise Failure("no kit device found below the DUT")
    kind, (volts, where) = max(limited.items(), key=lambda item: item[1][0])
    print(f"device_voltage_max_v = {volts:.5f}")
    print(f"largest device voltage {volts:.7f} V on {where}, {len(devices)} devices, {total} units", file=sys.stderr)

    # The raw file runs to some 300 MB a corner, so it is kept only when a check fails.
    raw_path.unlink()


if __name__ == "__main__":
    try:
        main()
    except (Failure, OSError, ValueError, KeyError) as error:
        print(f"switching_post: {error}", file=sys.stderr)
        sys.exit(1)
