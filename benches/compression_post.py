import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

# signoff starts this file as a plain script from the project root, where the
# package may not be installed, so the root is put on the path first.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ringfilter.netlist import (  # noqa: E402
    KIT_CLASSES, NetlistError, checked_stack_units, device_voltages, flatten, read_netlist, read_raw, voltage)

STATES = ("155", "145", "135narrow", "135wide")
FREQUENCIES = {"155": 155e9, "145": 145e9, "135narrow": 135e9, "135wide": 135e9}
DUT_CELL = "ring_filter"
DECK_NAME = "run.sp"
SCHEMATIC = Path(__file__).resolve().parent.parent / "spice" / "ring_filter.sp"
NAMED_CLASSES = ("mos", "mim", "resistor")   # the macro holds each, so a missing one is a reading fault

# FORWARD ONSET
# A stack node 0.3 V below the substrate is taken as the onset. The drain junction of a 36 um
# unit device passes only 0.2 nA there at ff and 85 C, but an off device whose terminal dips
# 0.3 V below its grounded gate already conducts 76 uA, so the off unit no longer holds.
FORWARD_V = 0.3
STRESS_LEVEL = -3.0          # dBm, written whole as stress_STATE.raw
LEVELS_A_STATE = 7           # the small-signal level and six bisection levels
WINDOW_PERIODS = 30          # the last 10 of 40 periods are read
LEVEL_FILE = re.compile(r"level_(?P<state>[a-z0-9]+)_(?P<level>-?\d+(\.\d+)?)\.raw")


class StressError(Exception):
    pass


def kit_devices(deck, schematic):
    subckts, top = read_netlist(deck)
    devices = flatten(subckts, top, DUT_CELL)
    units = checked_stack_units(devices, schematic, DUT_CELL)
    devices = [device for device in devices if device.kind in KIT_CLASSES]
    for kind in NAMED_CLASSES:
        if not any(device.kind == kind for device in devices):
            raise StressError(f"no {kind} device found below {DUT_CELL}")
    return devices, units


def open_raw(path, deck):
    if path.is_file() and path.stat().st_mtime < deck.stat().st_mtime:
        raise StressError(f"{path} is older than the deck, so it is not this run's")
    return read_raw(path)


def lowest_junction(raw, units, start):
    """(volts, node, unit) of the stack node that goes furthest below its body within the window."""
    inside = raw["time"] >= start
    if np.count_nonzero(inside) < 2:
        raise StressError(f"no points after {start:g} s")
    worst = None
    for unit in units:
        bodies = {device.nodes[3] for fingers in unit.fingers.values() for device in fingers}
        if len(bodies) != 1:
            raise StressError(f"the stack devices of {unit.name} sit on {len(bodies)} bodies")
        body = voltage(raw, bodies.pop())[inside]
        for role in ("top", "middle", "bottom"):
            node = unit.nodes[role]
            volts = float(np.min(voltage(raw, node)[inside] - body))
            if worst is None or volts < worst[0]:
                worst = (volts, node, unit)
    return worst


def unit_is_on(raw, unit):
    supply = float(np.median(voltage(raw, "vdd")))
    return float(np.median(voltage(raw, unit.nodes["gate1"]))) > supply / 2


def state_levels(folder, deck, state, devices, units):
    """The stress at -3 dBm and, for every level run, the stack node furthest below its body."""
    start = WINDOW_PERIODS / FREQUENCIES[state]
    stress_path = folder / f"stress_{state}.raw"
    raw = open_raw(stress_path, deck)
    worst = device_voltages(raw, devices)
    volts, node, unit = lowest_junction(raw, units, start)
    levels = {STRESS_LEVEL: (volts, node, unit_is_on(raw, unit))}

    # Each file holds every node of the macro, so it is deleted once read; a file that fails to read is kept.
    stress_path.unlink()
    for path in sorted(folder.glob(f"level_{state}_*.raw")):
        match = LEVEL_FILE.fullmatch(path.name)
        if not match or match["state"] != state:
            continue
        raw = open_raw(path, deck)
        volts, node, unit = lowest_junction(raw, units, start)
        levels[float(match["level"])] = (volts, node, unit_is_on(raw, unit))
        path.unlink()
    if len(levels) != LEVELS_A_STATE:
        raise StressError(f"state {state} has {len(levels)} levels with raw files, not {LEVELS_A_STATE}")
    return worst, levels


def amplitude(dbm):
    return math.sqrt(0.4 * 10 ** (dbm / 10))


def forward_onset(levels):
    """(dBm, text) of the level at which a stack node first goes FORWARD_V below its body.

    The node's lowest voltage follows the drive amplitude almost linearly below onset, so the
    onset is interpolated in amplitude between the last level without forward bias and the first
    with it. Where no level or every level is forward, the figure is the bound that the levels give.
    """
    ordered = sorted(levels.items())
    forward = [index for index, (_, (volts, _, _)) in enumerate(ordered) if volts < -FORWARD_V]
    if not forward:
        top, (volts, node, _) = ordered[-1]
        return top, f"no stack node forward up to {top:g} dBm (lowest {volts:.3f} V on {node}), a lower bound"
    first = forward[0]
    high, (volts_high, node, on) = ordered[first]
    kind = "on" if on else "off"
    if first == 0:
        return high, f"already forward at {high:g} dBm ({volts_high:.3f} V on {node}, an {kind} unit), an upper bound"
    low, (volts_low, _, _) = ordered[first - 1]
    share = (-FORWARD_V - volts_low) / (volts_high - volts_low)
    onset = amplitude(low) + share * (amplitude(high) - amplitude(low))
    dbm = 10 * math.log10(onset ** 2 / 0.4)
    return dbm, f"between {low:g} and {high:g} dBm, {volts_high:.3f} V at {high:g} dBm on {node}, an {kind} unit"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--schematic", default=str(SCHEMATIC))
    arguments = parser.parse_args(argv)
    try:
        if not arguments.dir:
            raise StressError("no run folder: give --dir or set SIGNOFF_DIR")
        folder = Path(arguments.dir)
        deck = folder / DECK_NAME
        devices, units = kit_devices(deck, Path(arguments.schematic))
        figures, onsets = {}, {}
        for state in STATES:
            figures[state], levels = state_levels(folder, deck, state, devices, units)
            onsets[state] = forward_onset(levels)
    except (StressError, NetlistError, OSError) as error:
        print(f"Error: compression post: {error}", file=sys.stderr)
        return 1

    # BY DEVICE CLASS
    by_class = {}
    for state, worst in figures.items():
        for kind, (volts, where) in worst.items():
            if volts > by_class.get(kind, (-1.0,))[0]:
                by_class[kind] = (volts, where, state)
    present = [kind for kind in KIT_CLASSES if kind in by_class]
    for kind in present:
        print(f"rf_device_voltage_{kind}_v = {by_class[kind][0]:.5f}")

    # BY STATE
    for state, worst in figures.items():
        print(f"rf_device_voltage_{state}_v = {max(volts for volts, _ in worst.values()):.5f}")
    largest = max(present, key=lambda kind: by_class[kind][0])
    print(f"rf_device_voltage_max_v = {by_class[largest][0]:.5f}")

    # FORWARD ONSET
    for state, (dbm, _) in onsets.items():
        print(f"forward_onset_{state}_dbm = {dbm:.2f}")
    worst_state = min(onsets, key=lambda state: onsets[state][0])
    print(f"forward_onset_dbm = {onsets[worst_state][0]:.2f}")

    # WORST DEVICES
    for kind in present:
        volts, where, state = by_class[kind]
        print(f"# largest {kind} at -3 dBm: {volts:.7f} V on {where} in state {state}")
    volts, where, state = by_class[largest]
    print(f"# largest at -3 dBm: {where} ({largest}) in state {state}, {len(devices)} kit devices")
    for state, (dbm, text) in onsets.items():
        print(f"# forward onset in state {state}: {text}")
    print(f"# forward onset worst in state {worst_state}, {len(units)} units, node {FORWARD_V} V below its body")
    return 0


if __name__ == "__main__":
    sys.exit(main())
