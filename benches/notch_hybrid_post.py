#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

# signoff starts this file as a plain script from the project root, where the
# package may not be installed, so the root is put on the path first.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ringfilter import hybrid  # noqa: E402
from ringfilter.synthesis import SynthesisError  # noqa: E402
from ringfilter.sweep_file import SweepFileError, read_columns  # noqa: E402

HEADER = ["frequency", "s11", "s11", "s21", "s21", "s31", "s31", "s41", "s41"]


class BenchError(Exception):
    pass


def read_sweep(path):
    try:
        return read_columns(path, HEADER)
    except SweepFileError as error:
        raise BenchError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the hybrid bench's isolation, match and split.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder (default: $SIGNOFF_DIR or .)")
    parser.add_argument("--centre-ghz", type=float, default=140.0)
    arguments = parser.parse_args(argv)
    try:
        frequency, column = read_sweep(Path(arguments.dir) / "notch_hybrid.txt")
        values = hybrid.band_figures(frequency, column, arguments.centre_ghz * 1e9)
    except (BenchError, SynthesisError) as error:
        print(f"Error: notch_hybrid post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
