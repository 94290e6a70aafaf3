#!/usr/bin/env python3
"""Settling and device voltage of the switching bench, from the run's netlist and raw file."""

import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

# signoff starts this file as a plain script from the project root, where the
# package may not be installed, so the root is put on the path first.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ringfilter.netlist import (  # noqa: E402
    ARM_BANKS, KIT_CLASSES, NetlistError, checked_stack_units, device_voltages, flatten, read_netlist, read_raw,
    top_instance, voltage)

BAND = 0.05                  # settling band, V
CHANGES = 12                 # every ordered pair of distinct codes
SETTLED_TAIL = 0.25          # share of an interval that must be quiet at its end
TAIL_DRIFT = 0.01            # V, largest drift allowed in that tail
RAW_NAME = "switching.raw"
LEVEL = 0.1                  # V, a clean unit is this close to its rails
ROOT = Path(__file__).resolve().parent.parent
DUT_CELL = "ring_filter"
SCHEMATIC = ROOT / "spice" / "ring_filter.sp"
CODE_SOURCES = ("code0_src", "code1_src")   # band_control through the DAC bridges
REST_CODE = 0b00
DRIVER_CELL = "switch_driver"
DRIVER_PORTS = ("gate", "bias", "vdd", "vss")
CODES = ("00", "01", "10", "11")


class Failure(Exception):
    pass


# FIGURES

def code_changes(raw, sources=CODE_SOURCES):
    """(time, code before, code after) of every change of the code sources, LSB source first."""
    time = raw["time"]
    level = float(voltage(raw, "vdd")[0]) / 2
    bits = [voltage(raw, name) > level for name in sources]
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


def settling(raw, units, changes):
    time = raw["time"]
    nodes = sorted({node for unit in units for device in unit.stack() for node in device} - {"0"})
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


def drive_lines(subckts, top, dut=DUT_CELL, driver=DRIVER_CELL):
    """Gate and bias line of every group's driver and the rails they swing between, as top-level nodes."""
    name, mapping, elements = top_instance(subckts, top, dut)
    if driver not in subckts:
        raise Failure(f"the deck defines no {driver}")
    driver_ports = subckts[driver][0]
    missing = [port for port in DRIVER_PORTS if port not in driver_ports]
    if missing:
        raise Failure(f"{driver} has no port {' '.join(missing)}")

    lines, rails = {}, set()
    for instance, local, model in elements:
        if model != driver:
            continue
        if len(local) != len(driver_ports):
            raise Failure(f"{name}.{instance} connects {len(local)} nodes to {driver}, which has {len(driver_ports)} ports")
        connected = dict(zip(driver_ports, local))
        group = re.fullmatch(r"gate_(\w+)", connected["gate"])
        label = group[1] if group else instance
        for port in ("gate", "bias"):
            node = connected[port]
            lines[f"{port}_{label}"] = mapping.get(node, f"{name}.{node}")
        rails.add(tuple(mapping.get(connected[port], f"{name}.{port}") for port in ("vdd", "vss")))
    if not lines:
        raise Failure(f"{dut} holds no {driver}")
    if len(rails) != 1:
        raise Failure(f"the drivers of {dut} run from different rails {sorted(rails)}")
    return lines, rails.pop()


def excursions(raw, lines, rails):
    """{line: (largest excursion past vdd or below vss in V, its time and rail, then the largest past each rail)}.

    A negative excursion is the margin by which the line stays inside its rails."""
    high, low = (voltage(raw, node) for node in rails)
    found = {}
    for name, node in lines.items():
        wave = voltage(raw, node)
        above, below = wave - high, low - wave
        past = np.maximum(above, below)
        index = int(np.argmax(past))
        found[name] = (float(past[index]), float(raw["time"][index]), "vdd" if above[index] >= below[index] else "vss",
                       float(np.max(above)), float(np.max(below)))
    return found


def unit_readings(raw, units, changes):
    """(final code, unit, True on, False off or None caught between states) at the end of each change."""
    time = raw["time"]
    supply = float(voltage(raw, "vdd")[0])
    ends = [change[0] for change in changes[1:]] + [time[-1]]
    readings = []
    for (_, _, after), end in zip(changes, ends):
        index = int(np.searchsorted(time, end)) - 1
        for unit in units:
            devices = unit.stack()
            gates = [voltage(raw, node)[index] for _, node, _ in devices]
            channel = [voltage(raw, node)[index] for drain, _, source in devices for node in (drain, source)]
            if min(gates) > supply - LEVEL and max(channel) < LEVEL:
                state = True
            elif max(gates) < LEVEL and min(channel) > supply - LEVEL:
                state = False
            else:
                state = None
            readings.append((after, unit, state))
    return readings


def unit_states(raw, units, changes):
    """Units on after each change, keyed by the final code, and the units caught between states."""
    readings = unit_readings(raw, units, changes)
    on = {}
    for start in range(0, len(readings), len(units)):
        block = readings[start:start + len(units)]
        on[block[0][0]] = sum(state is True for _, _, state in block)
    unclean = sum(state is None for _, _, state in readings)
    return on, unclean, len(units)


# GROUPS

def read_groups(path):
    """{code: set of groups on} from the [[state]] tables of a targets file."""
    try:
        entries = tomllib.loads(Path(path).read_text()).get("state")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Failure(f"cannot read the states file {path} ({error})") from None
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise Failure(f"{path}: key 'state' must be an array of [[state]] tables")
    groups = {}
    for entry in entries:
        code, names = entry.get("code"), entry.get("groups")
        if code not in CODES or code in groups:
            raise Failure(f"{path}: state {entry.get('name')!r} has the code {code!r}, which is not a new two-bit code")
        if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
            raise Failure(f"{path}: state {entry.get('name')!r}: key 'groups' must be a list of group names")
        groups[code] = set(names)
    if missing := [code for code in CODES if code not in groups]:
        raise Failure(f"{path} holds no state with the code {', '.join(missing)}")
    return {int(code, 2): names for code, names in groups.items()}


def unit_groups(units, devices, lines):
    """{unit name: group} from the driver gate line that each unit's gate resistors reach."""
    gate_lines = {node: name[len("gate_"):] for name, node in lines.items() if name.startswith("gate_")}
    resistors = [device for device in devices if device.kind == "resistor"]
    found = {}
    for unit in units:
        gates = {unit.nodes["gate1"], unit.nodes["gate2"]}
        reached = {gate_lines[node] for device in resistors if gates & set(device.nodes)
                   for node in device.nodes if node in gate_lines}
        if len(reached) != 1:
            raise Failure(f"unit {unit.name} reaches the gate lines of {sorted(reached) or 'no group'}, not one group's")
        found[unit.name] = reached.pop()
    return found


def misplaced_units(readings, groups, expected):
    """Readings whose unit is not on exactly when the state table puts its group on."""
    named = set().union(*expected.values())
    if absent := named - set(groups.values()):
        raise Failure(f"the state table names groups {' '.join(sorted(absent))}, which hold no unit")
    if unknown := set(groups.values()) - named:
        print(f"groups {' '.join(sorted(unknown))} are on in no state of the table", file=sys.stderr)
    wrong = []
    for code, unit, state in readings:
        wanted = groups[unit.name] in expected[code]
        if state is not wanted:
            wrong.append((code, unit.name, groups[unit.name], wanted, state))
    return wrong


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", nargs="?", default="run.sp", help="the run's deck, in SIGNOFF_DIR")
    parser.add_argument("--cell", default=DUT_CELL, help="the macro instanced once at the top")
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC, help="its schematic, for the unit count")
    parser.add_argument("--code-sources", default=",".join(CODE_SOURCES),
                        help="the sources of the code pins, LSB first, comma-separated")
    parser.add_argument("--driver", default=DRIVER_CELL, help="the driver cell of each group")
    parser.add_argument("--banks", default=",".join(ARM_BANKS), help="the cells that hold the units, comma-separated")
    parser.add_argument("--states", type=Path,
                        help="a targets file whose [[state]] tables give the groups on in each code")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    banks = tuple(options.banks.split(","))
    sources = tuple(options.code_sources.split(","))
    schematic = options.schematic if options.schematic.is_absolute() else ROOT / options.schematic
    expected = read_groups(options.states if options.states.is_absolute() else ROOT / options.states) \
        if options.states else None

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    deck = folder / options.deck
    raw_path = folder / RAW_NAME
    subckts, top = read_netlist(deck)
    lines, rails = drive_lines(subckts, top, options.cell, options.driver)
    devices = flatten(subckts, top, options.cell)
    units = checked_stack_units(devices, schematic, options.cell, banks)
    groups = unit_groups(units, devices, lines) if expected else None
    if raw_path.is_file() and raw_path.stat().st_mtime < deck.stat().st_mtime:
        raise Failure(f"{raw_path} is older than the deck, so it is not this run's")
    raw = read_raw(raw_path)

    changes = code_changes(raw, sources)
    pairs = {(before, after) for _, before, after in changes}
    if len(changes) != CHANGES or len(pairs) != CHANGES:
        raise Failure(f"expected the {CHANGES} ordered code changes once each, found {len(changes)} changes")
    if changes[0][1] != REST_CODE:
        raise Failure(f"the code pins start at {changes[0][1]:02b}, not at the rest code {REST_CODE:02b} after reset")
    results = settling(raw, units, changes)
    for before, after, seconds, node in results:
        print(f"settling_{before:02b}_to_{after:02b}_us = {seconds * 1e6:.4f}")
    before, after, seconds, node = max(results, key=lambda result: result[2])
    print(f"settling_us = {seconds * 1e6:.4f}")
    if node:
        print(f"slowest change {before:02b} to {after:02b}, last at {node}", file=sys.stderr)

    on, unclean, total = unit_states(raw, units, changes)
    for code in sorted(on):
        print(f"units_on_{code:02b} = {on[code]}")
    print(f"units_unclean = {unclean}")
    if expected:
        wrong = misplaced_units(unit_readings(raw, units, changes), groups, expected)
        print(f"units_wrong = {len(wrong)}")
        for code, name, group, wanted, state in wrong[:10]:
            found = "between states" if state is None else ("on" if state else "off")
            print(f"unit {name} of group {group} is {found} in {code:02b}, where the table has it "
                  f"{'on' if wanted else 'off'}", file=sys.stderr)

    # Drive lines held at a rail are kicked by their neighbours, so each line's closest approach
    # to or worst excursion past its rail is printed as its margin.
    for name, (volts, when, side, above, below) in sorted(excursions(raw, lines, rails).items()):
        print(f"drive_excursion_{name}_mv = {volts * 1e3:.3f}")
        print(f"{name} at {volts * 1e3:+.3f} mV past {side} at {when * 1e6:.3f} us "
              f"({above * 1e3:+.3f} mV past vdd, {below * 1e3:+.3f} mV past vss)", file=sys.stderr)

    worst = device_voltages(raw, devices)
    for kind, (volts, where) in sorted(worst.items()):
        print(f"device_voltage_{kind}_v = {volts:.5f}")
    limited = {kind: value for kind, value in worst.items() if kind in KIT_CLASSES}
    if not limited:
        raise Failure(f"no kit device found below {options.cell}")
    kind, (volts, where) = max(limited.items(), key=lambda item: item[1][0])
    print(f"device_voltage_max_v = {volts:.5f}")

    # Every CMOS gate with its input low holds exactly vdd from gate to body, so the margin of
    # the switches themselves is read on the banks' devices alone.
    banked = [device for device in devices if set(device.cells) & set(banks)]
    if not banked:
        raise Failure(f"no device found inside any of {', '.join(banks)}")
    bank_volts, bank_where = max(device_voltages(raw, banked).values())
    print(f"device_voltage_banks_v = {bank_volts:.5f}")
    print(f"largest bank device voltage {bank_volts:.7f} V on {bank_where}", file=sys.stderr)
    print(f"largest device voltage {volts:.7f} V on {where}, {len(devices)} devices, {total} units", file=sys.stderr)

    # The raw file runs to some 300 MB a corner, so it is kept only when a check fails.
    raw_path.unlink()


if __name__ == "__main__":
    try:
        main()
    except (Failure, NetlistError, OSError, ValueError, KeyError) as error:
        print(f"switching_post: {error}", file=sys.stderr)
        sys.exit(1)
