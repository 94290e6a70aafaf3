import argparse
import os
import sys
from pathlib import Path

import numpy as np

# signoff starts this file as a plain script from the project root, where the
# package may not be installed, so the root is put on the path first.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ringfilter.netlist import (  # noqa: E402
    KIT_CLASSES, NetlistError, flatten, read_netlist, read_raw, terminal_spread, voltage)

RAW_NAME = "supply_cycle.raw"
DECK_NAME = "run.sp"
OFF_LEVEL = 0.01             # V, the supply counts as off below this
ON_SHARE = 0.999             # of its held level, the supply counts as on above this
PHASES = ("up", "down", "return")


class Failure(Exception):
    pass


def phase_starts(time, supply):
    """Start times of the power-up, power-down and return, checked against the cycle that the deck drives."""
    high = float(np.max(supply))
    if supply[0] > OFF_LEVEL:
        raise Failure(f"the supply starts at {supply[0]:.3f} V, not off")
    on = supply >= ON_SHARE * high
    off = supply <= OFF_LEVEL
    first_on = np.argmax(on)
    if not on[first_on]:
        raise Failure("the supply never comes on")
    falling = first_on + np.argmax(~on[first_on:])
    if on[falling]:
        raise Failure("the supply never falls after power-up")
    down = falling + np.argmax(off[falling:])
    if not off[down]:
        raise Failure(f"the supply falls to {np.min(supply[falling:]):.3f} V, not off")
    returning = down + np.argmax(~off[down:])
    if off[returning]:
        raise Failure("the supply does not return after power-down")
    if supply[-1] < ON_SHARE * high:
        raise Failure(f"the supply ends at {supply[-1]:.3f} V, below its held {high:.3f} V")
    return {"up": time[0], "down": time[falling], "return": time[returning]}


def phase_worst(raw, devices, starts):
    """{phase: (volts, device path, time)} of the largest device voltage in each phase."""
    time = raw["time"]
    edges = [starts[phase] for phase in PHASES] + [np.inf]
    windows = {phase: (time >= edges[index]) & (time < edges[index + 1]) for index, phase in enumerate(PHASES)}
    worst = {phase: (-1.0, "", 0.0) for phase in PHASES}
    for device in devices:
        spread = terminal_spread(raw, device)
        for phase, window in windows.items():
            index = np.flatnonzero(window)[np.argmax(spread[window])]
            if spread[index] > worst[phase][0]:
                worst[phase] = (float(spread[index]), device.path, float(time[index]))
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--cell", default="ring_filter", help="the macro under test")
    arguments = parser.parse_args(argv)
    try:
        if not arguments.dir:
            raise Failure("no run folder: give --dir or set SIGNOFF_DIR")
        folder = Path(arguments.dir)
        subckts, top = read_netlist(folder / DECK_NAME)
        devices = [device for device in flatten(subckts, top, arguments.cell) if device.kind in KIT_CLASSES]
        if not any(device.kind == "mos" for device in devices):
            raise Failure(f"no MOS device found below {arguments.cell}")
        raw = read_raw(folder / RAW_NAME)
        starts = phase_starts(raw["time"], voltage(raw, "vdd"))
        worst = phase_worst(raw, devices, starts)
    except (Failure, NetlistError, OSError) as error:
        print(f"Error: supply cycle post: {error}", file=sys.stderr)
        return 1

    for phase in PHASES:
        print(f"device_voltage_{phase}_v = {worst[phase][0]:.5f}")
    largest = max(PHASES, key=lambda phase: worst[phase][0])
    print(f"device_voltage_max_v = {worst[largest][0]:.5f}")
    for phase in PHASES:
        volts, path, when = worst[phase]
        print(f"# largest in the {phase} phase (from {starts[phase] * 1e6:.3f} us): {volts:.7f} V on {path} "
              f"at {when * 1e6:.4f} us")
    print(f"# {len(devices)} kit devices below {arguments.cell}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
