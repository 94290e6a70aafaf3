import argparse
import datetime
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ringfilter.measure import MeasurementError, level_db, magnitude_db, measure_state
from ringfilter.notch_states import read_notch_states
from ringfilter.states import StateTableError, read_states
from ringfilter.sweep_file import SweepFileError, read_columns

SWEEP_HEADER = ["frequency", "s21", "s21", "s11", "s11"]
PALETTE = ("tab:blue", "tab:orange", "tab:green", "tab:red")
BENCH = "notch_cascade"


class CascadeError(Exception):
    pass


@dataclass(frozen=True)
class Sweep:
    frequency: np.ndarray
    s21: np.ndarray
    s11: np.ndarray


@dataclass(frozen=True)
class Cascade:
    sweeps: dict            # (ring state, notch state) against its sweep
    centres_hz: dict        # ring state against its 3-dB centre with the notch off
    lost: dict              # ring state without a 3-dB band against the reason
    losses_db: dict         # (ring state, notch state) against the loss at the ring centre
    rejections_db: dict     # (ring state, notch state) against the rejection at the notch target


# SWEEPS

def sweep_name(ring, notch):
    return f"{BENCH}_{ring}_{notch}.txt"


def read_sweep(path):
    try:
        frequency, columns = read_columns(path, SWEEP_HEADER, least_rows=3)
    except SweepFileError as error:
        raise CascadeError(str(error)) from None
    return Sweep(frequency, columns[:, 0], columns[:, 1])


def read_tables(targets, notch_targets):
    try:
        return read_states(targets), read_notch_states(notch_targets)
    except StateTableError as error:
        raise CascadeError(str(error)) from None


# FIGURES

def measure(folder, ring_states, notch_states):
    """Loss at each ring centre and rejection at each notch target, for every pair of states.

    The ring centre is measured on the cascade with the notch off, so the path's own loss and
    slope are in it. A ring state without a 3-dB band there gets no loss figures, and its
    rejections are still taken.
    """
    off = [state.name for state in notch_states if state.target_hz is None][0]
    sweeps = {(ring.name, notch.name): read_sweep(Path(folder) / sweep_name(ring.name, notch.name))
              for ring in ring_states for notch in notch_states}

    centres, lost, losses, rejections = {}, {}, {}, {}
    for ring in ring_states:
        plain = sweeps[(ring.name, off)]
        try:
            result = measure_state(plain.frequency, plain.s21, plain.s11, ring.target_hz, state=f"{ring.name}/{off}")
            centres[ring.name] = result.passband.centre_hz
        except MeasurementError as error:
            lost[ring.name] = str(error)

        for notch in notch_states:
            sweep = sweeps[(ring.name, notch.name)]
            where = f"{ring.name}/{notch.name}"
            try:
                if ring.name in centres:
                    losses[(ring.name, notch.name)] = -level_db(sweep.frequency, sweep.s21, centres[ring.name],
                                                                state=where)
                if notch.target_hz is not None:
                    rejections[(ring.name, notch.name)] = -level_db(sweep.frequency, sweep.s21, notch.target_hz,
                                                                    state=where)
            except MeasurementError as error:
                raise CascadeError(str(error)) from None
    return Cascade(sweeps, centres, lost, losses, rejections)


def figures(cascade, ring_states, notch_states):
    values = []
    for ring in ring_states:
        if ring.name in cascade.centres_hz:
            values.append((f"cascade_centre_{ring.name}_ghz", cascade.centres_hz[ring.name] / 1e9))
        for notch in notch_states:
            key = (ring.name, notch.name)
            if key in cascade.losses_db:
                values.append((f"cascade_loss_{ring.name}_{notch.name}_db", cascade.losses_db[key]))
            if key in cascade.rejections_db:
                values.append((f"cascade_rejection_{ring.name}_{notch.name}_db", cascade.rejections_db[key]))
    return values


# RUN

def corner_folder(run, corner):
    folder = Path(run) / "spec" / BENCH / corner
    if not folder.is_dir():
        raise CascadeError(f"{folder} is not a folder: the run holds no {BENCH} sweeps at {corner}")
    return folder


def describe_run(run, config, corner):
    folder = corner_folder(run, corner)
    deck = folder / "run.sp"
    if not deck.is_file():
        raise CascadeError(f"{deck} is missing, so the run cannot be dated")
    stamp = datetime.datetime.fromtimestamp(deck.stat().st_mtime, datetime.timezone.utc)
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit, dirty = "unknown", ""
    sources = f"{commit} with changes" if dirty else commit

    # signoff keeps a folder under cells/ for every block it extracted, so the rest ran as schematics.
    extracted = sorted(path.name for path in (Path(run) / "cells").glob("*") if path.is_dir())
    drawn = f"{', '.join(extracted)} extracted" if extracted else "nothing extracted"
    return (f"signoff sim {config} {BENCH} --corner {corner}, {stamp:%Y-%m-%d %H:%M} UTC, sources {sources}, "
            f"{drawn}, notch path schematic")


# TABLE

def cascade_table(cascade, ring_states, notch_states):
    lines = ["| band state (centre) | " + " | ".join(f"notch {notch.name}" for notch in notch_states) + " |",
             "|---|" + "---|" * len(notch_states)]
    for ring in ring_states:
        if ring.name in cascade.centres_hz:
            label = f"{ring.name} ({cascade.centres_hz[ring.name] / 1e9:.1f} GHz)"
        else:
            label = f"{ring.name} (no 3-dB band)"
        cells = []
        for notch in notch_states:
            key = (ring.name, notch.name)
            loss = f"{cascade.losses_db[key]:.1f}" if key in cascade.losses_db else "not measured"
            cells.append(f"{loss} / {cascade.rejections_db[key]:.1f}" if key in cascade.rejections_db else loss)
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


# PLOT

def plot_cascade(cascade, ring_states, notch_states, corner, run_name, image):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows = (len(ring_states) + 1) // 2
    figure, panels = plt.subplots(rows, 2, figsize=(8.0, 3.0 * rows), sharex=True, sharey=True, squeeze=False)
    palette = dict(zip((notch.name for notch in notch_states), PALETTE))
    for ring, axes in zip(ring_states, panels.flat):
        for notch in notch_states:
            sweep = cascade.sweeps[(ring.name, notch.name)]
            label = f"notch {notch.name}" if notch.target_hz is not None else "notch off"
            axes.plot(sweep.frequency / 1e9, magnitude_db(sweep.s21), color=palette[notch.name], linewidth=1.2,
                      label=label)
            if notch.target_hz is not None:
                axes.axvline(notch.target_hz / 1e9, color=palette[notch.name], linewidth=0.4, linestyle=":")
        if ring.name in cascade.centres_hz:
            axes.axvline(cascade.centres_hz[ring.name] / 1e9, color="black", linewidth=0.4)
        axes.set_title(f"band state {ring.name}", fontsize=9)
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=6, loc="lower left")
    for axes in panels[-1]:
        axes.set_xlabel("frequency (GHz)")
        axes.set_xlim(100, 190)
    for axes in panels[:, 0]:
        axes.set_ylabel("|S21| (dB)")
        axes.set_ylim(-60, 0)
    for axes in panels.flat[len(ring_states):]:
        axes.set_visible(False)
    figure.suptitle(f"Notch path on the ring's input, |S21| in every notch state at {corner} "
                    f"(solid line the band centre, dotted the notch targets)", fontsize=9)
    figure.text(0.01, 0.005, run_name, fontsize=6)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(image, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table and plot of the notch path chained onto the ring.")
    parser.add_argument("run", nargs="?", default=f"build/signoff/notch_cascade.sim.{BENCH}", help="the run's folder")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--config", default="design/notch_cascade.toml", help="the configuration the run was made with")
    parser.add_argument("--table", default="build/cascade/table.md", help="Markdown file for the table")
    parser.add_argument("--plot", default="doc/plots/notch_cascade.png", help="PNG file for the plot")
    parser.add_argument("--targets", default="design/targets.toml", help="the band states")
    parser.add_argument("--notch-targets", default="design/notch_targets.toml", help="the notch states")
    arguments = parser.parse_args(argv)

    try:
        ring_states, notch_states = read_tables(arguments.targets, arguments.notch_targets)
        run_name = describe_run(arguments.run, arguments.config, arguments.corner)
        cascade = measure(corner_folder(arguments.run, arguments.corner), ring_states, notch_states)
        table = cascade_table(cascade, ring_states, notch_states)
        table_path, plot_path = Path(arguments.table), Path(arguments.plot)
        table_path.parent.mkdir(parents=True, exist_ok=True)
        plot_path.parent.mkdir(parents=True, exist_ok=True)
        table_path.write_text(f"Loss at the band centre / rejection at the notch target, dB. Run: {run_name}\n\n"
                              + table)
        plot_cascade(cascade, ring_states, notch_states, arguments.corner, run_name, plot_path)
    except CascadeError as error:
        print(f"Error: cascade: {error}", file=sys.stderr)
        return 1

    for ring, reason in cascade.lost.items():
        print(f"cascade: band state {ring} has no 3-dB band with the notch off, so it has no loss figures: {reason}",
              file=sys.stderr)
    print(f"run: {run_name}")
    print(f"wrote {table_path}")
    print(f"wrote {plot_path}")
    print(table, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
