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
