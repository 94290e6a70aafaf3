"""Helpers shared by the tests: a bench's post script loaded by path, and ngspice raw files written from tables."""

import importlib.util
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent


def bench_script(name):
    """benches/<name>.py loaded as a module, as signoff runs it by path rather than as a package."""
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_raw(path, names, table, flags="real", points=None):
    """A binary ngspice raw file of one real transient plot; points overrides the header's count."""
    table = np.asarray(table, dtype="<f8")
    lines = ["Title: test", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {table.shape[0] if points is None else points}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.tobytes())
    return path


# Band centres of the synthetic cascade, one a ring state, each with 3-dB edges 10 GHz either side on the sweep's grid.
CASCADE_CENTRES_GHZ = {"155": 160.0, "145": 150.0, "135narrow": 140.0, "135wide": 130.0}
CASCADE_TARGETS_GHZ = {"155": 155.0, "145": 145.0, "135": 135.0, "off": None}
CASCADE_LOSS_DB = 5.0
CASCADE_DIP_DB = 30.0
CASCADE_DIP_HALF_GHZ = 8.0


def cascade_level_db(frequency_ghz, centre_ghz, target_ghz):
    """A band 3 dB down 10 GHz from its centre, less a triangular notch in dB about the target."""
    level = -CASCADE_LOSS_DB - 3.0 * ((frequency_ghz - centre_ghz) / 10.0) ** 2
    if target_ghz is not None:
        level = level - CASCADE_DIP_DB * np.maximum(0.0, 1.0 - np.abs(frequency_ghz - target_ghz) / CASCADE_DIP_HALF_GHZ)
    return level


def write_cascade_sweeps(folder):
    """The sixteen sweeps of the notch_cascade bench, as wrdata writes them."""
    folder.mkdir(parents=True, exist_ok=True)
    frequency = np.linspace(100e9, 190e9, 361)
    for ring, centre in CASCADE_CENTRES_GHZ.items():
        for notch, target in CASCADE_TARGETS_GHZ.items():
            s21 = 10 ** (cascade_level_db(frequency / 1e9, centre, target) / 20)
            lines = ["frequency s21 s21 s11 s11"]
            lines += [f"{f:.10e} {value:.10e} 0 0.1 0" for f, value in zip(frequency, s21)]
            (folder / f"notch_cascade_{ring}_{notch}.txt").write_text("\n".join(lines) + "\n")
    return folder
