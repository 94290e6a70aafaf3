import argparse
import os
import sys
from pathlib import Path

# signoff starts this file as a plain script from the project root, where the
# package may not be installed, so the root is put on the path first.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ringfilter.netlist import KIT_CLASSES, NetlistError, device_voltages, flatten, read_netlist, read_raw  # noqa: E402

STATES = ("155", "145", "135narrow", "135wide")
DUT_CELL = "ring_filter"
DECK_NAME = "run.sp"
NAMED_CLASSES = ("mos", "mim", "resistor")   # the macro holds each, so a missing one is a reading fault


class StressError(Exception):
    pass


def kit_devices(deck):
    subckts, top = read_netlist(deck)
    devices = [device for device in flatten(subckts, top, DUT_CELL) if device.kind in KIT_CLASSES]
    for kind in NAMED_CLASSES:
        if not any(device.kind == kind for device in devices):
            raise StressError(f"no {kind} device found below {DUT_CELL}")
    return devices


def state_stress(folder, deck, state, devices):
    path = folder / f"stress_{state}.raw"
    if path.is_file() and path.stat().st_mtime < deck.stat().st_mtime:
        raise StressError(f"{path} is older than the deck, so it is not this run's")
    worst = device_voltages(read_raw(path), devices)

    # Each file holds every node of the macro, so it is deleted once read; a file that fails to read is kept.
    path.unlink()
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args(argv)
    try:
        if not arguments.dir:
            raise StressError("no run folder: give --dir or set SIGNOFF_DIR")
        folder = Path(arguments.dir)
        deck = folder / DECK_NAME
        devices = kit_devices(deck)
        figures = {state: state_stress(folder, deck, state, devices) for state in STATES}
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

    # WORST DEVICES
    for kind in present:
        volts, where, state = by_class[kind]
        print(f"# largest {kind} at -3 dBm: {volts:.7f} V on {where} in state {state}")
    volts, where, state = by_class[largest]
    print(f"# largest at -3 dBm: {where} ({largest}) in state {state}, {len(devices)} kit devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
