import argparse
import datetime
import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from ringfilter.measure import MeasurementError, level_db, magnitude_db, measure_state
from ringfilter.netlist import ARM_BANKS
from ringfilter.states import StateTableError, read_states
from ringfilter.sweep_file import SweepFileError, read_columns

PALETTE = ("tab:blue", "tab:orange", "tab:green", "tab:red")
SWEEP_HEADER = ["frequency", "s21", "s21", "s11", "s11"]
CORNER_FOLDER = re.compile(r"(?P<corner>[a-z]+(?:_[a-z]+)?)(?:_temp_(?P<temp>-?\d+))?(?:_vdd_(?P<vdd>[\d.]+))?$")


class DatasheetError(Exception):
    pass


# RUN

def describe_run(run):
    report = run / "report.json"
    try:
        data = json.loads(report.read_text())
    except OSError as error:
        raise DatasheetError(f"cannot read {report}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{report} is not JSON: {error}") from None
    verdict = data.get("verdict")
    if verdict not in ("PASS", "OPEN", "FAIL"):
        raise DatasheetError(f"{report}: verdict {verdict!r} is not that of a whole run")
    if data.get("not_run"):
        raise DatasheetError(f"{report}: checks were left out ({data['not_run']}), so this is not a whole run")
    stamp = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc)
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit, dirty = "unknown", ""
    sources = f"{commit} with changes" if dirty else commit
    return f"signoff run signoff/{data.get('name', run.name)}.toml, {stamp:%Y-%m-%d %H:%M} UTC, sources {sources}, SIGNOFF {verdict}"


def read_sweep(path):
    try:
        frequency, columns = read_columns(path, SWEEP_HEADER, least_rows=3)
    except SweepFileError as error:
        raise DatasheetError(str(error)) from None
    return frequency, columns[:, 0], columns[:, 1]


def corner_label(folder):
    match = CORNER_FOLDER.match(folder.name)
    if not match:
        return folder.name
    label = match["corner"]
    if match["vdd"]:
        label += f", {match['vdd']} V"
    if match["temp"]:
        label += f", {match['temp']} C"
    return label


def colours(names):
    return dict(zip(names, PALETTE))


def sparam_runs(run, states):
    base = run / "spec" / "sparam"
    folders = sorted(path for path in base.glob("*") if path.is_dir() and "_sample_" not in path.name)
    if not folders:
        raise DatasheetError(f"{base} holds no sparam runs")
    if not (base / "tt").is_dir():
        raise DatasheetError(f"{base} has no run at the typical corner")
    runs = {}
    for folder in folders:
        sweeps = {}
        for state in states:
            frequency, s21, s11 = read_sweep(folder / f"sparam_{state.name}.txt")
            try:
                result = measure_state(frequency, s21, s11, state.target_hz, state=state.name)
            except MeasurementError as error:
                raise DatasheetError(f"{folder}: {error}") from None
            sweeps[state.name] = (frequency, s21, s11, result)
        runs[folder.name] = (folder, sweeps)
    return runs


# TABLES

def rejection_rows(sweeps):
    rows = []
    for state in sweeps:
        frequency, s21, _, _ = sweeps[state]
        cells = []
        for other in sweeps:
            if other == state:
                cells.append("")
                continue
            centre = sweeps[other][3].passband.centre_hz
            try:
                cells.append(-level_db(frequency, s21, centre, state=state))
            except MeasurementError as error:
                raise DatasheetError(str(error)) from None
        rows.append((state, cells))
    return rows


def rejection_table(runs):
    typical = rejection_rows(runs["tt"][1])
    least = {}
    for name, (_, sweeps) in runs.items():
        for state, cells in rejection_rows(sweeps):
            for index, value in enumerate(cells):
                if value == "":
                    continue
                key = (state, index)
                if key not in least or value < least[key][0]:
                    least[key] = (value, name)
    names = list(runs["tt"][1])
    lines = ["| state | " + " | ".join(f"at {other} centre" for other in names) + " |",
             "|---|" + "---|" * len(names)]
    for state, cells in typical:
        text = []
        for index, value in enumerate(cells):
            if value == "":
                text.append("")
            else:
                worst, where = least[(state, index)]
                text.append(f"{value:.1f} ({worst:.1f}, {corner_label(Path(where))})")
        lines.append(f"| {state} | " + " | ".join(text) + " |")
    return "\n".join(lines)


# PLOTS

def plot_sparam(runs, run_name, image):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, panels = plt.subplots(2, 2, figsize=(8.0, 6.0), sharex=True, sharey=True)
    palette = colours(runs["tt"][1])
    for state, axes in zip(runs["tt"][1], panels.flat):
        centres = {name: sweeps[state][3].passband.centre_hz for name, (_, sweeps) in runs.items()}
        low = min(centres, key=centres.get)
        high = max(centres, key=centres.get)
        for name, style, width in (("tt", "-", 1.5), (low, "--", 0.8), (high, ":", 0.8)):
            frequency, s21, s11, _ = runs[name][1][state]
            label = "tt" if name == "tt" else corner_label(Path(name))
            axes.plot(frequency / 1e9, magnitude_db(s21), style, color=palette[state], linewidth=width,
                      label=f"S21 {label}")
            axes.plot(frequency / 1e9, magnitude_db(s11), style, color="dimgray", linewidth=width,
                      label=f"S11 {label}")
        axes.axvline(runs["tt"][1][state][3].target_hz / 1e9, color="black", linewidth=0.4)
        axes.set_title(f"state {state}", fontsize=9)
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=6, loc="lower left")
    for axes in panels[1]:
        axes.set_xlabel("frequency (GHz)")
        axes.set_xlim(100, 200)
    for axes in panels[:, 0]:
        axes.set_ylabel("dB")
        axes.set_ylim(-35, 0)
    figure.suptitle("S21 and S11 at tt and at the lowest and highest centre over the box, both arm banks extracted",
                    fontsize=9)
    figure.text(0.01, 0.005, run_name, fontsize=6)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(image, dpi=100)
    plt.close(figure)


def plot_model(folder, names, run_name, image):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7.0, 5.5), sharex=True)
    palette = colours(names)
    for state in names:
        transistor = read_sweep(folder / f"ring_{state}.txt")
        model = read_sweep(folder / f"model_{state}.txt")
        for (frequency, s21, s11), style, kind in ((transistor, "-", "transistors"), (model, "--", "model")):
            top.plot(frequency / 1e9, magnitude_db(s21), style, color=palette[state], linewidth=1.2,
                     label=f"{state} {kind}")
            bottom.plot(frequency / 1e9, magnitude_db(s11), style, color=palette[state], linewidth=1.2)
    top.set_ylabel("|S21| (dB)")
    top.set_ylim(-30, 0)
    bottom.set_ylabel("|S11| (dB)")
    bottom.set_ylim(-30, 0)
    bottom.set_xlabel("frequency (GHz)")
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.3)
    top.legend(fontsize=6, ncol=4, loc="lower center")
    figure.suptitle("Model ring against the transistor ring at tt, both arm banks extracted", fontsize=9)
    figure.text(0.01, 0.005, run_name, fontsize=6)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(image, dpi=100)
    plt.close(figure)


def read_two_tone(path, names):
    import csv

    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    needed = ("state", "level_dbm", "fundamental_dbm", "im3_lower_dbm", "im3_upper_dbm")
    table = {}
    for number, row in enumerate(rows, start=2):
        try:
            values = [float(row[key]) for key in needed[1:]]
        except (KeyError, TypeError, ValueError):
            raise DatasheetError(f"{path}: line {number} lacks a number under one of {', '.join(needed)}") from None
        table.setdefault(row["state"], []).append((values[0], values[1], max(values[2], values[3])))
    missing = [state for state in names if len(table.get(state, [])) < 2]
    if missing:
        raise DatasheetError(f"{path}: state {missing[0]} has fewer than two tone levels")
    return table


def input_intercept_dbm(level_dbm, fundamental_dbm, third_dbm):
    """Input IP3 from one tone level, its fundamental output and its third-order product."""
    return level_dbm + (fundamental_dbm - third_dbm) / 2


def plot_two_tone(path, names, run_name, image):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table = read_two_tone(path, names)
    palette = colours(names)
    figure, axes = plt.subplots(figsize=(6.0, 4.5))
    for state in names:
        points = sorted(table[state])
        level = np.array([point[0] for point in points])
        fundamental = np.array([point[1] for point in points])
        third = np.array([point[2] for point in points])
        gain = fundamental[-1] - level[-1]
        intercept = input_intercept_dbm(level[-1], fundamental[-1], third[-1])
        line = np.linspace(level[0] - 10, intercept + 2, 50)
        axes.plot(level, fundamental, "o", color=palette[state])
        axes.plot(level, third, "s", color=palette[state], markerfacecolor="none")
        axes.plot(line, line + gain, "-", color=palette[state], linewidth=0.8,
                  label=f"{state}: IIP3 {intercept:.1f} dBm")
        axes.plot(line, third[-1] + 3 * (line - level[-1]), "--", color=palette[state], linewidth=0.8)
    axes.set_xlabel("input power of each tone (dBm)")
    axes.set_ylabel("output power (dBm)")
    axes.set_ylim(-120, 40)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, title="fundamental (o, solid), IM3 (squares, dashed)", title_fontsize=7)
    figure.suptitle("Two tones 1 GHz apart at each state's centre, model ring at tt", fontsize=9)
    figure.text(0.01, 0.005, run_name, fontsize=6)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(image, dpi=100)
    plt.close(figure)


def plot_layout(gds, image):
    import os

    root = Path(__file__).resolve().parent.parent
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = f"{os.environ.get('PDK_ROOT', '')}/ihp-sg13g2/libs.tech/klayout"
    command = ["klayout", "-zz", "-rd", f"gds={gds}", "-rd", f"image={image}", "-r",
               str(root / "layout" / "plot_layout.py")]
    try:
        done = subprocess.run(command, capture_output=True, text=True, env=environment)
    except OSError as error:
        raise DatasheetError(f"cannot start klayout: {error.strerror}") from None
    if done.returncode != 0 or not Path(image).is_file():
        raise DatasheetError(f"klayout did not draw {image}: {done.stderr.strip()[-300:]}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Make the datasheet's plots and tables from a whole signoff run.")
    parser.add_argument("run", nargs="?", default="build/signoff/ring_filter", help="the run's folder")
    parser.add_argument("--out", default="doc/plots", help="folder for the PNG files")
    parser.add_argument("--gds", default="build/gds/{cell}.gds", help="the drawn banks, {cell} standing for each name")
    parser.add_argument("--targets", default="design/targets.toml", help="the band states")
    arguments = parser.parse_args(argv)

    run, out = Path(arguments.run), Path(arguments.out)
    model = run / "spec" / "model" / "tt"
    try:
        run_name = describe_run(run)
        states = read_states(arguments.targets)
        names = [state.name for state in states]
        runs = sparam_runs(run, states)
        out.mkdir(parents=True, exist_ok=True)
        plot_sparam(runs, run_name, out / "sparam.png")
        plot_model(model, names, run_name, out / "model.png")
        plot_two_tone(model / "two_tone.csv", names, run_name, out / "two_tone.png")
        for bank in ARM_BANKS:
            plot_layout(arguments.gds.format(cell=bank), out / f"{bank}_layout.png")
        table = rejection_table(runs)
    except (DatasheetError, StateTableError) as error:
        print(f"Error: datasheet: {error}", file=sys.stderr)
        return 1

    print(f"run: {run_name}")
    for name in ("sparam", "model", "two_tone") + tuple(f"{bank}_layout" for bank in ARM_BANKS):
        print(f"wrote {out / name}.png")
    print("rejection in dB at tt (least over the box, where)")
    print(table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
