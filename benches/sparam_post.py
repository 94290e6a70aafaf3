#!/usr/bin/env python3
import argparse
import os
import sys
import tomllib
from pathlib import Path

# signoff starts this file as a plain script from the project root, where the
# package may not be installed, so the root is put on the path first.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ringfilter.measure import MeasurementError, StateLimits, level_db, measure_state, summarise  # noqa: E402
from ringfilter.states import StateTableError, read_states  # noqa: E402
from ringfilter.sweep_file import SweepFileError, read_columns  # noqa: E402

HEADER = ["frequency", "s21", "s21", "s11", "s11"]


class BenchError(Exception):
    pass


# INPUTS

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path} is not valid TOML: {error}") from None


def read_targets(path):
    try:
        return {state.name: state.target_hz for state in read_states(path)}
    except StateTableError as error:
        raise BenchError(str(error)) from None


def read_limits(path, names):
    rows = read_toml(path).get("spec")
    if not isinstance(rows, list):
        raise BenchError(f"{path}: no [[spec]] rows")
    by_name = {row.get("name"): row for row in rows if isinstance(row, dict)}

    def bound(row_name, key):
        row = by_name.get(row_name)
        if row is None:
            raise BenchError(f"{path}: no [[spec]] row '{row_name}'")
        value = row.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise BenchError(f"{path}: [[spec]] row '{row_name}' has no number under key '{key}'")
        return float(value)

    return {name: StateLimits(insertion_loss_max_db=bound(f"insertion_loss_{name}", "max"),
                              return_loss_min_db=bound(f"return_loss_{name}", "min"),
                              centre_error_max_pct=bound(f"centre_error_{name}", "max"))
            for name in names}


def read_sweep(path):
    try:
        frequency, columns = read_columns(path, HEADER)
    except SweepFileError as error:
        raise BenchError(str(error)) from None
    return frequency, columns[:, 0], columns[:, 1]


# FIGURES

def figures(folder, targets, limits):
    """Figures of every state that has a passband in its sweep, and the states that have none.

    A state without a 3-dB band prints no figures of its own, so its rows fail as not measured,
    and it counts as not working. The other states are still measured, so that a row of one state
    is judged even when another state has lost its band.
    """
    sweeps, results, lost = {}, {}, {}
    for name, target_hz in targets.items():
        sweeps[name] = read_sweep(Path(folder) / f"sparam_{name}.txt")
        frequency, s21, s11 = sweeps[name]
        try:
            results[name] = measure_state(frequency, s21, s11, target_hz, state=name)
        except MeasurementError as error:
            lost[name] = str(error)

    for needed in ("135narrow", "135wide"):
        if needed not in targets:
            raise BenchError(f"state {needed} is missing from the targets, so the bandwidth difference cannot be taken")
    if not results:
        raise BenchError("no state has a passband in its sweep: " + "; ".join(lost.values()))

    summary = summarise(results, limits)
    values = []
    for name, result in results.items():
        band = result.passband
        values += [
            (f"f0_{name}_ghz", band.centre_hz / 1e9),
            (f"bandwidth_{name}_ghz", band.bandwidth_hz / 1e9),
            (f"insertion_loss_{name}_db", band.insertion_loss_db),
            (f"return_loss_{name}_db", band.return_loss_db),
            (f"centre_error_{name}_pct", result.centre_error_pct),
            (f"centre_offset_{name}_pct", result.centre_offset_pct),
        ]
    if "135narrow" in results and "135wide" in results:
        values.append(("bandwidth_difference_ghz",
                       (results["135wide"].passband.bandwidth_hz - results["135narrow"].passband.bandwidth_hz) / 1e9))
    values.append(("bands_working", summary.bands_working))
    if not lost:
        values += [
            ("centre_error_worst_pct", summary.centre_error_worst_pct),
            ("return_loss_worst_db", summary.return_loss_worst_db),
        ]
    for name, (frequency, s21, _) in sweeps.items():
        for other, result in results.items():
            if other != name:
                at_hz = result.passband.centre_hz
                values.append((f"rejection_{name}_at_{other}_db", -level_db(frequency, s21, at_hz, state=name)))
    return values, lost


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the sparam bench's passbands.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--targets", default="design/targets.toml")
    parser.add_argument("--limits", default="signoff/ring_filter.limits.toml")
    arguments = parser.parse_args(argv)

    try:
        if not arguments.dir:
            raise BenchError("no run folder: SIGNOFF_DIR is not set and --dir was not given")
        targets = read_targets(arguments.targets)
        values, lost = figures(arguments.dir, targets, read_limits(arguments.limits, targets))
    except (BenchError, MeasurementError) as error:
        print(f"Error: sparam post: {error}", file=sys.stderr)
        return 1

    for name, reason in lost.items():
        print(f"sparam post: state {name} has no passband, so none of its figures is printed "
              f"and its rows read as not measured: {reason}", file=sys.stderr)

    for name, value in values:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
