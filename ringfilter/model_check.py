import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

from .synthesis import SynthesisError, load_targets

CONFIG = "signoff/ring_filter.toml"
RUNS = Path("build/signoff/ring_filter.sim.model_banks/spec/model_banks")
PARAMS = Path("spice/ring_params.sp")
TARGETS = Path("design/targets.toml")
SAYS = "group A capacitance moved"
TOLERANCE_PCT = 15.0
FIGURE = re.compile(r"^group_a_cap_ff = (-?[\d.]+(?:e[-+]?\d+)?)\s*$", re.MULTILINE)


class CheckError(RuntimeError):
    pass


def design_capacitance(targets_path=TARGETS, params_path=PARAMS, corner="tt"):
    """Series capacitance that one z2 group A unit adds when it turns on, from the unit figures that
    the synthesis used, at the unit's drawn size as a share of the reference unit."""
    try:
        targets = load_targets(targets_path)
    except SynthesisError as error:
        raise CheckError(str(error)) from None
    try:
        text = Path(params_path).read_text()
    except OSError as error:
        raise CheckError(f"cannot read {params_path}: {error.strerror}") from None
    match = re.search(r"\ba_z2_wn=([\d.]+)u\b", text)
    if not match:
        raise CheckError(f"{params_path} gives no width a_z2_wn for the z2 group A unit")
    if corner not in targets.corners:
        raise CheckError(f"the unit figures hold no corner {corner}")
    scale = float(match[1]) / targets.unit["wn_um"]
    unit = targets.corners[corner]
    frequency = 145e9
    omega = 2 * math.pi * frequency
    series = [-1 / (omega * (1 / unit.admittance(frequency, scale, on)).imag) for on in (True, False)]
    return series[0] - series[1]


def read_figure(path):
    """The group A capacitance, in farads, from the command.log of one model_banks run."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}") from None
    values = FIGURE.findall(text)
    if len(values) != 1:
        raise CheckError(f"{path} holds {len(values)} lines of group_a_cap_ff, not one")
    return float(values[0]) * 1e-15


def fitted_capacitance():
    """The fitted group A capacitance at tt, from a run of the model's bank fit in this tree."""
    command = ["signoff", "sim", CONFIG, "model_banks", "--corner", "tt", "--samples", "0"]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise CheckError("signoff is not on the PATH") from None
    if done.returncode != 0:
        raise CheckError(f"{' '.join(command)} failed:\n{(done.stdout + done.stderr)[-2000:]}")
    logs = sorted(RUNS.glob("*/command.log"))
    if len(logs) != 1:
        raise CheckError(f"expected one command.log under {RUNS}, found {len(logs)}")
    return read_figure(logs[0])


def compare(fitted, design, tolerance_pct=TOLERANCE_PCT):
    """True where the fitted capacitance lies within the tolerance of the design's."""
    if not design > 0:
        raise CheckError(f"the design value of group A's capacitance is not positive ({design * 1e15:.3f} fF)")
    return abs(fitted - design) <= tolerance_pct / 100 * design


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ringfilter.model_check",
                                     description="Compare the model's fitted group A capacitance at tt with the synthesis.")
    parser.parse_args(argv)
    try:
        design = design_capacitance()
        fitted = fitted_capacitance()
        agree = compare(fitted, design)
    except CheckError as error:
        print(f"model check could not run: {error}", file=sys.stderr)
        return 2

    # FIGURES
    # Both are printed on every run, so that a failing copy can be read against a passing one.
    print(f"group_a_cap_ff = {fitted * 1e15:.4g}")
    print(f"design_group_a_cap_ff = {design * 1e15:.4g}")
    values = (f"fitted {fitted * 1e15:.3f} fF at tt, design {design * 1e15:.3f} fF from the synthesis's unit figures, "
              f"tolerance {TOLERANCE_PCT:g} %")
    if agree:
        print(f"model check passed: {values}")
        return 0
    print(f"{SAYS}: {values}")
    return 1


if __name__ == "__main__":
    sys.exit(main())
