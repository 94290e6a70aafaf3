"""Largest voltage across any two terminals of the tuning units during the -3 dBm tone."""

import argparse
import itertools
import os
import sys
from pathlib import Path

import numpy as np

STATES = ("155", "145", "135narrow", "135wide")
ARMS = range(1, 5)
WIDE_ARMS = (1, 3)  # group W sits on the z2 arms only
UNITS = {"a1": ("n1", "a"), "a2": ("n2", "a"), "b1": ("n1", "b"), "b2": ("n2", "b"), "w1": ("w1", "w"), "w2": ("w2", "w")}


class StressError(ValueError):
    pass


def devices():
    """Terminal nets of every device of the tuning units, ground as None."""
    for arm, (unit, (tap, group)) in itertools.product(ARMS, UNITS.items()):
        if group == "w" and arm not in WIDE_ARMS:
            continue
        inside = f"v(xdut.xbank{arm}.x{unit}.%s)"
        top, middle, bottom, gate1, gate2 = (inside % name for name in ("top", "middle", "bottom", "gate1", "gate2"))
        gate, bias = f"v(xdut.gate_{group})", f"v(xdut.bias_{group})"
        name = f"xbank{arm}.x{unit}"
        yield f"{name}.xm1", (top, gate1, middle, None)
        yield f"{name}.xm2", (middle, gate2, bottom, None)
        yield f"{name}.xct", (f"v(xdut.a{arm}_{tap})", top)
        yield f"{name}.xcb", (bottom, None)
        yield f"{name}.xrg1", (gate1, gate, None)
        yield f"{name}.xrg2", (gate2, gate, None)
        for node in (top, middle, bottom):
            yield f"{name}.xbias", (bias, node, None)


def read(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise StressError(f"cannot read {path} ({error.strerror})") from None
    if len(lines) < 3:
        raise StressError(f"{path} holds no samples")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise StressError(f"{path}: the header does not start with time")
    try:
        values = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise StressError(f"{path}: a line is not a row of numbers") from None
    if values.ndim != 2 or values.shape[1] != len(names) or not np.all(np.isfinite(values)):
        raise StressError(f"{path}: rows do not match the header of {len(names)} columns")
    return dict(zip(names[1:], values[:, 1:].T))


def largest(waves):
    worst, where = -1.0, None
    for device, nets in devices():
        missing = [net for net in nets if net is not None and net not in waves]
        if missing:
            raise StressError(f"no waveform of {missing[0]} for {device}")
        for first, second in itertools.combinations(nets, 2):
            a = waves[first] if first is not None else 0.0
            b = waves[second] if second is not None else 0.0
            peak = float(np.max(np.abs(a - b)))
            if peak > worst:
                worst, where = peak, device
    return worst, where


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args(argv)
    try:
        if not arguments.dir:
            raise StressError("no run folder: give --dir or set SIGNOFF_DIR")
        figures = {}
        for state in STATES:
            worst, device = largest(read(Path(arguments.dir) / f"stress_{state}.txt"))
            figures[state] = (worst, device)
    except StressError as error:
        print(f"Error: compression post: {error}", file=sys.stderr)
        return 1
    for state, (worst, device) in figures.items():
        print(f"rf_device_voltage_{state}_v = {worst:.5f}")
    state = max(figures, key=lambda name: figures[name][0])
    print(f"rf_device_voltage_max_v = {figures[state][0]:.5f}")
    print(f"# largest at -3 dBm: {figures[state][1]} in state {state}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
