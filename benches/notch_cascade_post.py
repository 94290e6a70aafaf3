#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

# signoff starts this file as a plain script from the project root, where the
# package may not be installed, so the root is put on the path first.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ringfilter.cascade import CascadeError, figures, measure, read_tables  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the notch path chained onto the ring.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--targets", default="design/targets.toml")
    parser.add_argument("--notch-targets", default="design/notch_targets.toml")
    arguments = parser.parse_args(argv)

    try:
        if not arguments.dir:
            raise CascadeError("no run folder: SIGNOFF_DIR is not set and --dir was not given")
        ring_states, notch_states = read_tables(arguments.targets, arguments.notch_targets)
        cascade = measure(arguments.dir, ring_states, notch_states)
    except CascadeError as error:
        print(f"Error: notch_cascade post: {error}", file=sys.stderr)
        return 1

    for name, reason in cascade.lost.items():
        print(f"notch_cascade post: band state {name} has no 3-dB band with the notch off, "
              f"so none of its losses is printed: {reason}", file=sys.stderr)

    for name, value in figures(cascade, ring_states, notch_states):
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
