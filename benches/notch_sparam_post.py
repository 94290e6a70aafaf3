#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

# signoff starts this file as a plain script from the project root, where the
# package may not be installed, so the root is put on the path first.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ringfilter.measure import MeasurementError  # noqa: E402
from ringfilter.notch_measure import (RETURN_LOSS_BAND_HZ, NotchLostError, measure_notch, require_band,  # noqa: E402
                                      worst_loss_db, worst_return_loss_db)
from ringfilter.notch_states import read_notch_states  # noqa: E402
from ringfilter.states import StateTableError, read_states  # noqa: E402
from ringfilter.sweep_file import SweepFileError, read_columns  # noqa: E402

HEADER = ["frequency", "s21", "s21", "s11", "s11", "s22", "s22"]


class BenchError(Exception):
    pass


# INPUTS

def read_notch_targets(path):
    try:
        return read_notch_states(path)
    except StateTableError as error:
        raise BenchError(str(error)) from None


def read_ring_centres(path):
    try:
        return sorted({state.target_hz for state in read_states(path)})
    except StateTableError as error:
        raise BenchError(str(error)) from None


def read_sweep(path):
    try:
        frequency, columns = read_columns(path, HEADER, finite=True, rising=True)
        require_band(frequency, RETURN_LOSS_BAND_HZ)
    except SweepFileError as error:
        raise BenchError(str(error)) from None
    except MeasurementError as error:
        raise BenchError(f"{path}: {error}") from None
    return frequency, columns[:, 0], columns[:, 1], columns[:, 2]


# FIGURES

def centre_label(centre_hz):
    ghz = centre_hz / 1e9
    return f"{ghz:.0f}" if ghz == round(ghz) else f"{ghz:g}".replace(".", "p")


def figures(folder, states, ring_centres_hz):
    """Figures of every state, leaving out each notch state whose least |S21| lies on a sweep end.

    Such a state prints no figure, so its rows read as not measured, and the worst figures are then
    left out as well, because a worst taken without it could pass a row that it would fail.
    """
    sweeps = {state.name: read_sweep(Path(folder) / f"notch_sparam_{state.name}.txt") for state in states}
    results, lost, values, return_losses = {}, {}, [], []

    for state in states:
        frequency, s21, s11, s22 = sweeps[state.name]
        if state.target_hz is None:
            return_losses.append(worst_return_loss_db(frequency, s11, s22, state=state.name))
            values += [
                (f"loss_{state.name}_db", worst_loss_db(frequency, s21, state=state.name)),
                (f"return_loss_{state.name}_db", return_losses[-1]),
            ]
            continue
        try:
            results[state.name] = measure_notch(frequency, s21, s11, s22, state.target_hz, ring_centres_hz,
                                                state=state.name)
        except NotchLostError as error:
            lost[state.name] = str(error)

    if not results:
        raise BenchError("no state has a notch inside its sweep: " + "; ".join(lost.values()))

    for name, result in results.items():
        values += [
            (f"notch_centre_{name}_ghz", result.notch.centre_hz / 1e9),
            (f"notch_offset_{name}_pct", result.offset_pct),
            (f"notch_error_{name}_pct", result.error_pct),
            (f"notch_depth_{name}_db", result.notch.depth_db),
            (f"rejection_{name}_db", result.rejection_db),
        ]
        values += [(f"loss_{name}_at_{centre_label(centre)}_db", loss) for centre, loss in result.losses_db.items()]
        if result.far_loss_db is not None:
            values.append((f"loss_{name}_far_db", result.far_loss_db))
        if result.near_loss_db is not None:
            values.append((f"loss_{name}_near_db", result.near_loss_db))
        values.append((f"return_loss_{name}_db", result.return_loss_db))
        return_losses.append(result.return_loss_db)

    if not lost:
        values += [
            ("return_loss_worst_db", min(return_losses)),
            ("notch_depth_worst_db", min(result.notch.depth_db for result in results.values())),
            ("notch_error_worst_pct", max(result.error_pct for result in results.values())),
            ("rejection_worst_db", min(result.rejection_db for result in results.values())),
        ]
    return values, lost


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the notch sparam bench's notches and losses.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--targets", default="design/notch_targets.toml")
    parser.add_argument("--ring-targets", default="design/targets.toml")
    arguments = parser.parse_args(argv)

    try:
        if not arguments.dir:
            raise BenchError("no run folder: SIGNOFF_DIR is not set and --dir was not given")
        states = read_notch_targets(arguments.targets)
        values, lost = figures(arguments.dir, states, read_ring_centres(arguments.ring_targets))
    except (BenchError, MeasurementError) as error:
        print(f"Error: notch sparam post: {error}", file=sys.stderr)
        return 1

    for name, reason in lost.items():
        print(f"notch sparam post: state {name} has no notch, so none of its figures is printed "
              f"and its rows read as not measured: {reason}", file=sys.stderr)

    # Adding 0.0 turns a negative zero (the loss of an ideal through) into 0.000000, so signoff never reads a minus sign on it.
    for name, value in values:
        print(f"{name} = {value + 0.0:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
