"""Synthesis of the reflection-mode notch path: resonator line, coupling, unit groups and hybrid lines."""

import argparse
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import hybrid, network, synthesis
from .notch_states import read_notch_states
from .states import StateTableError
from .synthesis import SynthesisError, _need, read_toml

Z0 = 50.0
GROUPS = {"a": "node", "b": "node", "c": "port", "off": "port"}
COUPLINGS = ("line", "capacitor")
COMMAND = "python3 -m ringfilter.notch"


# TARGETS FILE

@dataclass
class NotchTargets:
    path: Path
    states: list
    unit: dict
    corners: dict
    quality: float
    quality_frequency: float
    max_section_deg: float
    wire_load: float
    max_unit_scale: float
    stub_ohm: float
    coupling: str
    hybrid: object
    goals: dict
    bounds: dict
    start: dict
    starts: int
    seed: int
    evaluations: int
    sweep: tuple
    ring_centres: tuple
    study_starts: int
    fixed: dict = None      # design values held out of the search

    @property
    def keys(self):
        return [key for key in design_keys(self.coupling) if key not in (self.fixed or {})]

    def design(self, vector):
        return {**(self.fixed or {}), **dict(zip(self.keys, vector))}

    @property
    def notches(self):
        return [state for state in self.states if state.target_hz is not None]

    @property
    def rest(self):
        return next(state for state in self.states if state.target_hz is None)


def design_keys(coupling):
    keys = ["stub_deg", "cfix_ff", "scale_a", "scale_b", "scale_c", "scale_off"]
    return keys + (["coupling_ohm", "coupling_deg"] if coupling == "line" else ["coupling_ff"])


def _pair(table, key, where):
    value = _need(table, key, where, list)
    if (len(value) != 2 or any(isinstance(item, bool) or not isinstance(item, (int, float)) for item in value)
            or not value[0] <= value[1]):
        raise SynthesisError(f"{where}: key '{key}' must be [low, high] with low <= high, not {value!r}")
    return float(value[0]), float(value[1])


def load_targets(path):
    path = Path(path)
    raw = read_toml(path, "the notch targets")
    try:
        states = read_notch_states(path)
    except StateTableError as error:
        raise SynthesisError(str(error)) from None

    unit_table = _need(raw, "unit", str(path), dict)
    ring_path = path.parent / _need(unit_table, "ring_targets", "unit", str)
    ring = read_toml(ring_path, "the ring's targets")
    ring_unit = _need(ring, "unit", str(ring_path), dict)
    unit = {key: float(_need(ring_unit, key, f"{ring_path}: unit")) for key in synthesis.UNIT_KEYS}
    corners = synthesis.load_unit_figures(ring_path.parent / _need(ring_unit, "figures", f"{ring_path}: unit", str),
                                          unit["small_scale"])
    ring_centres = tuple(sorted({float(_need(entry, "target_ghz", f"{ring_path}: state")) * 1e9
                                 for entry in _need(ring, "state", str(ring_path), list)}))
    max_unit_scale = float(_need(unit_table, "max_unit_scale", "unit"))

    line = _need(raw, "line", str(path), dict)
    quality, quality_ghz, max_section, wire = (float(_need(line, key, "line"))
                                               for key in ("quality", "quality_ghz", "max_section_deg", "wire_load_ff"))

    resonator = _need(raw, "resonator", str(path), dict)
    coupling = _need(resonator, "coupling", "resonator", str)
    if coupling not in COUPLINGS:
        raise SynthesisError(f"resonator: key 'coupling' must be one of {', '.join(COUPLINGS)}, not {coupling!r}")
    stub_ohm = float(_need(resonator, "stub_ohm", "resonator"))

    goals_table = _need(raw, "goals", str(path), dict)
    goals = {key: float(_need(goals_table, key, "goals"))
             for key in ("reflection_max", "centre_window_pct", "centre_weight", "rest_loss_weight",
                         "far_loss_weight", "rest_low_ghz", "rest_high_ghz", "far_ghz")}

    aims_table = _need(goals_table, "aim_pct", "goals", dict)
    aims = {}
    for state in states:
        if state.target_hz is not None:
            aims[state.name] = float(_need(aims_table, state.name, "goals.aim_pct"))
    goals["aim_pct"] = aims

    bounds_table = _need(raw, "bounds", str(path), dict)
    bounds = {key: _pair(bounds_table, key, "bounds")
              for key in sorted(set(design_keys("line")) | set(design_keys("capacitor")))}
    start_table = _need(raw, "start", str(path), dict)
    start = {key: float(_need(start_table, key, "start")) for key in design_keys(coupling)}
    for key, value in start.items():
        low, high = bounds[key]
        if not low <= value <= high:
            raise SynthesisError(f"start: key '{key}' = {value} lies outside its bounds [{low}, {high}]")

    search = _need(raw, "search", str(path), dict)
    sweep_table = _need(raw, "sweep", str(path), dict)
    sweep = tuple(float(_need(sweep_table, key, "sweep")) for key in ("start_ghz", "stop_ghz", "points"))

    for name, value in (("line.quality", quality), ("line.max_section_deg", max_section), ("resonator.stub_ohm", stub_ohm),
                        ("unit.max_unit_scale", max_unit_scale)):
        if value <= 0:
            raise SynthesisError(f"{name} must be positive, not {value}")
    return NotchTargets(path, states, unit, corners, quality, quality_ghz * 1e9, max_section, wire * 1e-15,
                        max_unit_scale, stub_ohm, coupling, hybrid.load(raw, str(path)), goals, bounds, start,
                        int(_need(search, "starts", "search")), int(_need(search, "seed", "search")),
                        int(_need(search, "evaluations", "search")), sweep, ring_centres,
                        int(_need(search, "study_starts", "search")))


# RESONATOR MODEL

def unit_count(targets, scale):
    """A group is built of equal units no larger than the largest characterised one; scale 0 is no group."""
    return 0 if scale <= 0 else max(1, math.ceil(scale / targets.max_unit_scale - 1e-9))


def group_admittance(targets, design, group, on, corner, frequency, mim=1.0):
    scale = design[f"scale_{group}"]
    count = unit_count(targets, scale)
    if count == 0:
        return np.zeros(np.shape(frequency), dtype=complex)
    return count * targets.corners[corner].admittance(frequency, scale / count, on, mim)


def _line(targets, frequency, impedance, theta_deg):
    return network.lumped_line(frequency, impedance, theta_deg, targets.hybrid.centre_hz, targets.quality,
                               targets.quality_frequency, targets.max_section_deg)


def port_impedance(targets, design, state, corner, frequency, mim=1.0):
    """Impedance of one resonator seen from its hybrid port: the shorted stub, the fixed MIM and groups a
    and b on the node, the coupling, and groups c and off at the port."""
    frequency = np.asarray(frequency, dtype=float)
    omega = 2 * np.pi * frequency
    unit = targets.corners[corner]
    capacitor = unit.mim_factor * mim
    stub = _line(targets, frequency, targets.stub_ohm, design["stub_deg"])
    node = stub[..., 1, 1] / stub[..., 0, 1]
    node = node + 1j * omega * (design["cfix_ff"] * 1e-15 + targets.wire_load) * capacitor
    port = 1j * omega * targets.wire_load * capacitor
    for group, place in GROUPS.items():
        load = group_admittance(targets, design, group, group in state.groups, corner, frequency, mim)
        if place == "node":
            node = node + load
        else:
            port = port + load
    if "coupling_ff" in design:
        coupled = 1 / node + 1 / (1j * omega * design["coupling_ff"] * 1e-15 * capacitor)
    else:
        chain = _line(targets, frequency, design["coupling_ohm"], design["coupling_deg"])
        inner = 1 / node
        coupled = (chain[..., 0, 0] * inner + chain[..., 0, 1]) / (chain[..., 1, 0] * inner + chain[..., 1, 1])
    return 1 / (1 / coupled + port)


def reflection(targets, design, state, corner, frequency, mim=1.0):
    impedance = port_impedance(targets, design, state, corner, frequency, mim)
    return (impedance - Z0) / (impedance + Z0)


def minimum(frequency, magnitude):
    """Frequency and depth of the least |G| on a grid, refined by a parabola in dB through three points."""
    level = 20 * np.log10(np.maximum(magnitude, 1e-15))
    index = int(np.argmin(level))
    if index in (0, len(level) - 1):
        return None
    low, middle, high = level[index - 1:index + 2]
    curvature = low - 2 * middle + high
    shift = 0.5 * (low - high) / curvature if curvature > 0 else 0.0
    step = frequency[index + 1] - frequency[index]
    return frequency[index] + shift * step, middle - 0.25 * (low - high) * shift


def notch_centre(targets, design, state, corner, span=0.15, points=121):
    frequency = np.linspace((1 - span) * state.target_hz, (1 + span) * state.target_hz, points)
    found = minimum(frequency, np.abs(reflection(targets, design, state, corner, frequency)))
    return None if found is None else found[0]


# GOAL RESIDUALS

def residuals(targets, design, box=True):
    goals = targets.goals
    values = []
    for state in targets.notches:
        value = reflection(targets, design, state, "tt", [state.target_hz])[0]
        values += [value.real, value.imag]
        # The depth goal comes before every other: past 80 % of it the residual steepens tenfold.
        values.append(10 * max(0.0, abs(value) - 0.8 * goals["reflection_max"]))
        if box:
            offsets = []
            for corner in targets.corners:
                centre = notch_centre(targets, design, state, corner)
                offsets.append(30.0 if centre is None else 100 * (centre / state.target_hz - 1))
            middle = 0.5 * (min(offsets) + max(offsets))
            span = max(offsets) - min(offsets)
            values.append(goals["centre_weight"] * (middle - goals["aim_pct"][state.name]) / goals["centre_window_pct"])
            values.append(goals["centre_weight"] * max(0.0, span - 2 * goals["centre_window_pct"]) / goals["centre_window_pct"])
        for centre in targets.ring_centres:
            if abs(abs(centre - state.target_hz) - goals["far_ghz"] * 1e9) < 1e6:
                loss = 1 - abs(reflection(targets, design, state, "tt", [centre])[0])
                values.append(goals["far_loss_weight"] * loss)
    rest = np.linspace(goals["rest_low_ghz"], goals["rest_high_ghz"], 7) * 1e9
    values += list(goals["rest_loss_weight"] * (1 - np.abs(reflection(targets, design, targets.rest, "tt", rest))))
    return np.array(values)


# SEARCH

class _Spent(Exception):
    pass


class Counted:
    """Residuals with every call counted, the Jacobian's included, and the best point kept."""

    def __init__(self, targets, budget):
        self.targets, self.budget = targets, budget
        self.calls, self.best, self.best_cost = 0, None, math.inf

    def __call__(self, vector):
        if self.calls >= self.budget:
            raise _Spent
        self.calls += 1
        values = residuals(self.targets, self.targets.design(vector))
        cost = 0.5 * float(np.sum(values ** 2))
        if cost < self.best_cost:
            self.best, self.best_cost = np.array(vector, dtype=float), cost
        return values


@dataclass
class Start:
    index: int
    design: dict
    cost: float
    status: int
    evaluations: int


def solve_start(arguments):
    targets, index, vector = arguments
    keys = targets.keys
    lower = np.array([targets.bounds[key][0] for key in keys])
    upper = np.array([targets.bounds[key][1] for key in keys])
    counted = Counted(targets, targets.evaluations)
    try:
        result = least_squares(counted, vector, bounds=(lower, upper), diff_step=1e-3,
                               x_scale=np.maximum(upper - lower, 1e-9) / 10)
        status = int(result.status)
    except _Spent:
        status = 9
    return Start(index, targets.design(counted.best), counted.best_cost, status, counted.calls)


def start_vectors(targets):
    """The given start first, then starts drawn over the whole box of bounds from a fixed seed."""
    rng = np.random.default_rng(targets.seed)
    keys = targets.keys
    lower = np.array([targets.bounds[key][0] for key in keys])
    upper = np.array([targets.bounds[key][1] for key in keys])
    vectors = [np.array([targets.start.get(key, 0.5 * (targets.bounds[key][0] + targets.bounds[key][1])) for key in keys])]
    vectors += [lower + (upper - lower) * rng.random(len(keys)) for _ in range(targets.starts - 1)]
    return vectors


def search(targets, workers=1):
    """Every start solved; the least cost wins, ties to the earlier start, so the pick does not follow the
    number of workers."""
    jobs = [(targets, index, vector) for index, vector in enumerate(start_vectors(targets))]
    if workers > 1 and len(jobs) > 1:
        with ProcessPoolExecutor(min(workers, len(jobs))) as pool:
            starts = list(pool.map(solve_start, jobs))
    else:
        starts = [solve_start(job) for job in jobs]
    return min(starts, key=lambda start: (start.cost, start.index)), starts


def arrangements(targets):
    """The coupling arrangements that the study compares: a series line or a series MIM, each with group c
    switched as the state table says or left out."""
    variants = []
    for coupling in COUPLINGS:
        for with_c in (True, False):
            states = targets.states if with_c else [replace(state, groups=tuple(group for group in state.groups if group != "c"))
                                                    for state in targets.states]
            start = {key: targets.start.get(key, 0.5 * sum(targets.bounds[key])) for key in design_keys(coupling)}
            name = f"series {'line' if coupling == 'line' else 'MIM'}, " + ("group c switched" if with_c else "no group c")
            variants.append((name, replace(targets, coupling=coupling, states=states, start=start, starts=targets.study_starts,
                                           fixed=None if with_c else {"scale_c": 0.0})))
    return variants


# PATH

def sweep_frequency(targets):
    start, stop, points = targets.sweep
    return np.linspace(start * 1e9, stop * 1e9, int(points))


def path_s_parameters(targets, design, state, corner, frequency):
    """notch_in to notch_out through the hybrid with both resonators on its direct and coupled ports."""
    load = reflection(targets, design, state, corner, frequency)
    return hybrid.terminated(hybrid.s_matrix(frequency, targets.hybrid), load, load)


@dataclass
class PathFigures:
    centre_hz: float
    depth_db: float
    rejection_db: float
    losses_db: dict
    return_loss_db: float
    rest_loss_db: float


def path_figures(targets, design, state, corner):
    frequency = sweep_frequency(targets)
    s = path_s_parameters(targets, design, state, corner, frequency)
    s21, s11, s22 = s[:, 1, 0], s[:, 0, 0], s[:, 1, 1]
    loss = -20 * np.log10(np.maximum(np.abs(s21), 1e-15))
    inside = (frequency >= 110e9 - 1) & (frequency <= 180e9 + 1)
    match = -20 * np.log10(np.maximum(np.maximum(np.abs(s11[inside]), np.abs(s22[inside])), 1e-15))
    losses = {centre: float(np.interp(centre, frequency, loss)) for centre in targets.ring_centres}
    if state.target_hz is None:
        band = (frequency >= targets.goals["rest_low_ghz"] * 1e9 - 1) & (frequency <= targets.goals["rest_high_ghz"] * 1e9 + 1)
        return PathFigures(math.nan, math.nan, math.nan, losses, float(match.min()), float(loss[band].max()))
    found = minimum(frequency, np.abs(s21))
    centre, depth = (math.nan, math.nan) if found is None else (found[0], -found[1])
    return PathFigures(centre, depth, float(np.interp(state.target_hz, frequency, loss)), losses, float(match.min()),
                       math.nan)


# OUTPUTS

def unit_sizes(targets, design, group):
    scale = design[f"scale_{group}"]
    count = unit_count(targets, scale)
    return count, synthesis.unit_size(targets, scale / count) if count else None


def check_design(targets, design):
    for key, value in design.items():
        if key.startswith(("scale_", "cfix", "coupling_ff")) and value < 0:
            raise SynthesisError(f"negative capacitance: {key} = {value:.3f}")
        if key.endswith("_deg") and value <= 0:
            raise SynthesisError(f"a line of {value:.3f} degrees ({key})")


def netlist_text(targets, design, command):
    if "coupling_deg" not in design:
        raise SynthesisError("notch_resonator couples through a series line, so coupling = 'capacitor' can be studied "
                             "but not written out")
    lines = [f"* Generated by `{command}`; do not edit.", "", "* NOTCH CODES, ncode1 ncode0 of each state"]
    for state in targets.states:
        lines.append(f".param ncode1_{state.name}={state.code[0]} ncode0_{state.name}={state.code[1]}")
    lines += ["", "* RESONATOR NODE AND COUPLING MIM"]
    lines.append(f".param notch_cfix_side={synthesis.mim_side(max(design['cfix_ff'], 0.0)):.2f}u")
    lines += ["", "* TUNING GROUPS of one resonator, equal units of the ring's wired tuning_unit"]
    for group in GROUPS:
        count, size = unit_sizes(targets, design, group)
        lines.append(f".subckt notch_group_{group} tap gate bias vss")
        for index in range(count):
            lines.append(f"xunit{index + 1} tap gate bias vss tuning_unit wn={size['wn']:.2f}u ng={size['ng']} "
                         f"ct_side={size['ct_side']:.2f}u cb_side={size['cb_side']:.2f}u")
        lines.append(f".ends notch_group_{group}")
    lines += ["", "* RESONATOR LINES"]
    segments = [("notch_stub", targets.stub_ohm, design["stub_deg"])]
    if "coupling_deg" in design:
        segments.append(("notch_coupling", design["coupling_ohm"], design["coupling_deg"]))
    for name, ohm, theta in segments:
        lines += network.line_subcircuit(name, ohm, theta, targets.hybrid.centre_hz, targets.quality,
                                         targets.quality_frequency, targets.max_section_deg)
    lines += ["", "* HYBRID LINES"]
    lines.append(hybrid.line_subcircuits(targets.hybrid).rstrip("\n"))
    return "\n".join(lines) + "\n"


def reflection_table(targets, design):
    rows = ["| state | code | groups on | target (GHz) | reflection at target, tt | least reflection (GHz) | "
            "least reflection | centre over the box (%) |", "|---|---|---|---|---|---|---|---|"]
    for state in targets.notches:
        value = abs(reflection(targets, design, state, "tt", [state.target_hz])[0])
        frequency = np.linspace(0.85 * state.target_hz, 1.15 * state.target_hz, 301)
        found = minimum(frequency, np.abs(reflection(targets, design, state, "tt", frequency)))
        offsets = [100 * (centre / state.target_hz - 1) for corner in targets.corners
                   if (centre := notch_centre(targets, design, state, corner)) is not None]
        least = f"{found[0] / 1e9:.2f} | {10 ** (found[1] / 20):.3f}" if found else "none | none"
        rows.append(f"| {state.name} | {state.code} | {', '.join(state.groups) or 'none'} | {state.target_hz / 1e9:g} | "
                    f"{value:.3f} | {least} | {min(offsets):+.2f} to {max(offsets):+.2f} |")
    return rows


def report_text(targets, design, chosen, starts, study):
    rows = [f"# Notch synthesis, `{COMMAND} {targets.path}`", "",
            f"Coupling: series {targets.coupling}. Reflection of one resonator at its notch, goal "
            f"{targets.goals['reflection_max']:g} or less at tt:", ""]
    rows += reflection_table(targets, design)
    rows += ["", "Path through the hybrid at tt:", "",
             "| state | notch (GHz) | depth (dB) | rejection at target (dB) | " +
             " | ".join(f"loss at {centre / 1e9:g} GHz (dB)" for centre in targets.ring_centres) +
             " | return loss 110 to 180 GHz (dB) | loss 130 to 160 GHz (dB) |",
             "|---|---|---|---|" + "---|" * len(targets.ring_centres) + "---|---|"]
    for state in targets.states:
        figures = path_figures(targets, design, state, "tt")
        rows.append(f"| {state.name} | {figures.centre_hz / 1e9:.2f} | {figures.depth_db:.1f} | {figures.rejection_db:.1f} | " +
                    " | ".join(f"{figures.losses_db[centre]:.2f}" for centre in targets.ring_centres) +
                    f" | {figures.return_loss_db:.1f} | {figures.rest_loss_db:.2f} |")
    rows += ["", "Hybrid alone:", "", hybrid.report_text(targets.hybrid).rstrip("\n")]
    rows += ["", "| start | cost | status | evaluations |", "|---|---|---|---|"]
    rows += [f"| {start.index}{' (drawn)' if start is chosen else ''} | {start.cost:.5f} | {start.status} | {start.evaluations} |"
             for start in starts]
    rows += ["", "Coupling arrangements, each searched from the same seeded starts:", "",
             "| arrangement | worst reflection at target, tt | " + " | ".join(state.name for state in targets.notches) +
             " | state off, worst loss 130 to 160 GHz of one resonator (dB) |",
             "|---|---|" + "---|" * len(targets.notches) + "---|"]
    for name, variant, best in study:
        values = [abs(reflection(variant, best.design, state, "tt", [state.target_hz])[0]) for state in variant.notches]
        rest = np.linspace(variant.goals["rest_low_ghz"], variant.goals["rest_high_ghz"], 31) * 1e9
        rest_loss = -20 * np.log10(np.abs(reflection(variant, best.design, variant.rest, "tt", rest)).min())
        rows.append(f"| {name} | {max(values):.3f} | " + " | ".join(f"{value:.3f}" for value in values) + f" | {rest_loss:.2f} |")
    rows += ["", "| design value | solved |", "|---|---|"]
    rows += [f"| {key} | {value:.6f} |" for key, value in design.items()]
    for group in GROUPS:
        count, size = unit_sizes(targets, design, group)
        rows.append(f"| group {group} units | " + (f"{count} of {size['wn']:.2f} um, {size['ng']} fingers |" if count else "none |"))
    return "\n".join(rows) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("targets")
    parser.add_argument("--netlist", default="spice/notch_params.sp")
    parser.add_argument("--report", default="build/notch/report.md")
    parser.add_argument("--touchstone", default="build/notch")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    arguments = parser.parse_args(argv)
    command = f"{COMMAND} {arguments.targets}"

    # Every output is computed before any is written, so a failed run leaves the old files whole.
    try:
        targets = load_targets(arguments.targets)
        chosen, starts = search(targets, arguments.workers)
        design = chosen.design
        check_design(targets, design)
        study = []
        for name, variant in arrangements(targets):
            best, _ = search(variant, arguments.workers)
            study.append((name, variant, best))
        report = report_text(targets, design, chosen, starts, study)
        netlist = netlist_text(targets, design, command)
    except SynthesisError as error:
        print(f"notch synthesis: {error}", file=sys.stderr)
        return 1
    Path(arguments.netlist).write_text(netlist)
    Path(arguments.report).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.report).write_text(report)
    write_touchstone(targets, design, arguments.touchstone, command)
    print(report)
    return 0


def write_touchstone(targets, design, folder, command):
    frequency = sweep_frequency(targets)
    for state in targets.states:
        s = path_s_parameters(targets, design, state, "tt", frequency)
        synthesis.write_s2p(Path(folder) / f"notch_path_{state.name}.s2p", frequency, s,
                            f"Generated by `{command}` from the synthesis model at tt, code {state.code}")


if __name__ == "__main__":
    sys.exit(main())
