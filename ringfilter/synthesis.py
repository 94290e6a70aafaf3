"""Synthesis of the switched-capacitor ring: line values, tap loads and unit sizes of every state."""

import argparse
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import footprint, measure, network

ARMS = ("z1", "z2")
TAPS = ("narrow", "wide")
CORNER_KEYS = ("con_135_ff", "qon_135", "con_135_small_ff", "qon_135_small", "coff_155_ff", "qoff_155",
               "coff_155_small_ff", "qoff_155_small", "con_135_mim_ff", "coff_155_mim_ff", "mim_factor")
UNIT_KEYS = ("wn_um", "ng", "ct_ff", "cb_ff", "small_scale")
LAYOUT_KEYS = ("um_per_degree", "tap_run_um", "tap_run_width_um", "tap_run_ohm")
MIM_AREA_FF_PER_UM2 = 1.5
MIM_GRID_UM = 0.01
MIM_MIN_SIDE_UM = 1.15   # MIM.a and MIM.f: 1.14 um wide and 1.30 um2 at least
FINGER_GRID_UM = 0.01
MIM_STEP = 0.1        # MIM area step of the unit bench's third unit


class SynthesisError(ValueError):
    pass


# TARGETS FILE

def _need(table, key, where, kind=(int, float)):
    if not isinstance(table, dict) or key not in table:
        raise SynthesisError(f"{where}: missing key '{key}'")
    value = table[key]
    if kind in ((int, float), float) and (isinstance(value, bool) or not isinstance(value, (int, float))):
        raise SynthesisError(f"{where}: key '{key}' must be a number, not {value!r}")
    if kind is str and not isinstance(value, str):
        raise SynthesisError(f"{where}: key '{key}' must be a string, not {value!r}")
    if kind is list and not isinstance(value, list):
        raise SynthesisError(f"{where}: key '{key}' must be a list, not {value!r}")
    if kind is dict and not isinstance(value, dict):
        raise SynthesisError(f"{where}: key '{key}' must be a table, not {value!r}")
    if kind in ((int, float), float) and not math.isfinite(value):
        raise SynthesisError(f"{where}: key '{key}' is not finite")
    return value


def read_toml(path, what):
    """A TOML file as a table; a missing or garbled file is a failed synthesis that names it."""
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise SynthesisError(f"{path}: cannot read {what} ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise SynthesisError(f"{path}: garbled TOML ({error})") from None


@dataclass(frozen=True)
class State:
    name: str
    code: str
    target_hz: float
    groups: tuple
    aim_pct: float = 0.0


@dataclass(frozen=True)
class Group:
    tap: str
    arms: tuple


@dataclass(frozen=True)
class UnitCorner:
    """Unit bench figures at the reference scale and at a small one, on at 135 GHz and off at 155 GHz."""
    on: tuple
    on_small: tuple
    off: tuple
    off_small: tuple
    small_scale: float
    mim_factor: float
    mim_share_on: float
    mim_share_off: float

    def admittance(self, frequency, scale, on, mim=1.0):
        """Capacitance and conductance are affine in scale, so the unit's fixed parts (gate and bias
        resistors, wire loads) are kept at any size; the result is a series R-C at the fitted frequency.
        mim scales every MIM of the unit, through the share of its capacitance that follows them."""
        (c_ref, q_ref), (c_small, q_small), fitted_at, share = (
            (self.on, self.on_small, 135e9, self.mim_share_on) if on
            else (self.off, self.off_small, 155e9, self.mim_share_off))
        omega_fit = 2 * np.pi * fitted_at
        weight = (scale - self.small_scale) / (1 - self.small_scale)
        capacitance = (c_small + weight * (c_ref - c_small)) * (1 + share * (mim - 1))
        conductance = omega_fit * (c_small / q_small + weight * (c_ref / q_ref - c_small / q_small))
        impedance = 1 / (conductance + 1j * omega_fit * capacitance)
        resistance, series_capacitance = impedance.real, -1 / (omega_fit * impedance.imag)
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        return 1 / (resistance + 1 / (1j * omega * series_capacitance))


class TapFits:
    """Impedance of every bank pin as the model bench sweeps the drawn banks with their drivers, at each
    end of the box and in each state, with the design they were drawn from. The synthesis adds, at each
    pin, the difference between that admittance and its own unit model of that design, so that its
    ring carries what extraction and the real drivers add to the units."""

    def __init__(self, path, design, sweeps):
        self.path, self.design, self.sweeps = path, design, sweeps

    @classmethod
    def load(cls, path, corners, states, groups):
        raw = read_toml(path, "the tap fits")
        table = _need(raw, "design", str(path), dict)
        design = {key: float(_need(table, key, f"{path}: design")) for key in design_keys(groups)}
        sweeps = {}
        corner_table = _need(raw, "corner", str(path), dict)
        for corner in corners:
            entry = _need(corner_table, corner, f"{path}: corner", dict)
            for state in states:
                pins = _need(entry, state.name, f"{path}: corner.{corner}", dict)
                for pin, points in pins.items():
                    where = f"{path}: corner.{corner}.{state.name}.{pin}"
                    if (not isinstance(points, list) or len(points) < 2 or
                            any(not isinstance(point, list) or len(point) != 3 or
                                any(isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
                                    for value in point) for point in points)):
                        raise SynthesisError(f"{where} must be a list of [GHz, real ohm, imaginary ohm], not {points!r}")
                    frequency = np.array([point[0] for point in points]) * 1e9
                    impedance = np.array([complex(point[1], point[2]) for point in points])
                    if np.any(np.diff(frequency) <= 0) or np.any(impedance.real < 0) or np.any(impedance.imag >= 0):
                        raise SynthesisError(f"{where}: frequencies must rise and every point must be a lossy capacitance")
                    sweeps[corner, state.name, pin] = (frequency, impedance)
        return cls(Path(path), design, sweeps)

    def correction(self, targets, corner, state):
        unit = targets.corners[corner]

        def difference(arm, pin, frequency):
            key = (corner, state.name, f"{arm}_{pin}")
            if key not in self.sweeps:
                raise SynthesisError(f"{self.path}: no sweep of pin {arm}_{pin} in state {state.name} at {corner}")
            points, impedance = self.sweeps[key]
            if pin == "c":
                modelled = 2j * np.pi * points * self.design[f"cm_{arm}_ff"] * 1e-15 * unit.mim_factor
            else:
                tap = {"n": "narrow", "w": "wide"}[pin[0]] + pin[1]
                group = next(group for group in tap_groups(targets, arm, tap) if pin_name(targets, arm, tap, group) == pin)
                modelled = unit.admittance(points, self.design[f"scale_{group}_{arm}"], group in state.groups)
            # Held flat beyond the swept points, where no band edge of a working state lies.
            change = 1 / impedance - modelled
            return np.interp(frequency, points, change.real) + 1j * np.interp(frequency, points, change.imag)

        return difference


@dataclass
class Targets:
    path: Path
    f_high: float
    published: dict
    quality: float
    quality_frequency: float
    max_section_deg: float
    goals: dict
    states: list
    groups: dict
    unit: dict
    corners: dict
    start: dict
    sweep: tuple
    evaluations: int
    wire_load: float
    layout: dict
    fits: TapFits = None
    placement: dict = None      # side and landing of each group in each bank, where not the drawn banks'
    centre_load_ff: dict = None  # drawn wiring at each arm's centre over its Cm, by box end and arm


def load_targets(path):
    path = Path(path)
    raw = read_toml(path, "the targets file")

    cell = _need(raw, "published_cell", str(path), dict)
    published = {key: float(_need(cell, key, "published_cell"))
                 for key in ("zc1_ohm", "theta_c1_deg", "zc2_ohm", "theta_c2_deg", "cm_ff", "f_high_ghz")}
    line = _need(raw, "line", str(path), dict)
    goals_table = _need(raw, "goals", str(path), dict)
    goals = {key: float(_need(goals_table, key, "goals"))
             for key in ("narrow_min_fractional_bandwidth", "bandwidth_difference_ghz", "return_loss_db",
                         "centre_window_pct", "cm_min_ff", "scale_min", "loss_weight", "narrow_max_position", "bandwidth_weight",
                       "loss_goal_db", "loss_goal_weight", "zc2_min_ohm", "zc2_max_ohm")}

    groups_table = _need(raw, "groups", str(path), dict)
    groups = {}
    for name, entry in groups_table.items():
        tap = _need(entry, "tap", f"groups.{name}", str)
        if tap not in TAPS:
            raise SynthesisError(f"groups.{name}: tap must be one of {', '.join(TAPS)}, not {tap!r}")
        arms = tuple(_need(entry, "arms", f"groups.{name}", list)) if "arms" in entry else ARMS
        if not arms or set(arms) - set(ARMS):
            raise SynthesisError(f"groups.{name}: arms must be a list drawn from {', '.join(ARMS)}, not {list(arms)!r}")
        groups[name] = Group(tap, arms)

    states, codes = [], set()
    for index, entry in enumerate(_need(raw, "state", str(path), list)):
        where = f"state[{index}]"
        name = _need(entry, "name", where, str)
        code = _need(entry, "code", f"state {name}", str)
        if len(code) != 2 or set(code) - {"0", "1"} or code in codes:
            raise SynthesisError(f"state {name}: code must be a new two-bit string such as '01', not {code!r}")
        codes.add(code)
        used = tuple(_need(entry, "groups", f"state {name}", list))
        for group in used:
            if group not in groups:
                raise SynthesisError(f"state {name}: group {group!r} is not defined under [groups]")
        target = float(_need(entry, "target_ghz", f"state {name}")) * 1e9
        aim = float(_need(entry, "aim_pct", f"state {name}")) if "aim_pct" in entry else 0.0
        states.append(State(name, code, target, used, aim))
    if codes != {"00", "01", "10", "11"}:
        raise SynthesisError(f"{path}: the states must cover the codes 00, 01, 10 and 11 once each")

    unit_table = _need(raw, "unit", str(path), dict)
    unit = {key: float(_need(unit_table, key, "unit")) for key in UNIT_KEYS}
    for key, value in unit.items():
        if value <= 0:
            raise SynthesisError(f"unit: {key} = {value} must be positive" +
                                 (" (negative capacitance)" if key.endswith("_ff") else ""))
    if not 0 < unit["small_scale"] < 1:
        raise SynthesisError(f"unit: small_scale = {unit['small_scale']} must lie between 0 and 1")
    figures_name = _need(unit_table, "figures", "unit", str)
    corners = load_unit_figures(path.parent / figures_name, unit["small_scale"])
    layout_table = _need(raw, "layout", str(path), dict)
    layout = {key: float(_need(layout_table, key, "layout")) for key in LAYOUT_KEYS}
    for key, value in layout.items():
        if value <= 0:
            raise SynthesisError(f"layout: {key} = {value} must be positive")

    start_table = _need(raw, "start", str(path), dict)
    start = {key: float(_need(start_table, key, "start")) for key in design_keys(groups)}

    sweep_table = _need(raw, "sweep", str(path), dict)
    sweep = tuple(float(_need(sweep_table, key, "sweep")) for key in ("start_ghz", "stop_ghz", "points", "optimise_points"))

    targets = Targets(path, published["f_high_ghz"] * 1e9, published,
                      float(_need(line, "quality", "line")), float(_need(line, "quality_ghz", "line")) * 1e9,
                      float(_need(line, "max_section_deg", "line")), goals, states, groups, unit, corners, start,
                      sweep, int(_need(raw, "evaluations", str(path))),
                      float(_need(line, "wire_load_ff", "line")) * 1e-15, layout)
    for name, value in (("line.quality", targets.quality), ("line.max_section_deg", targets.max_section_deg)):
        if value <= 0:
            raise SynthesisError(f"{name} must be positive, not {value}")
    if "tap_fits" in unit_table:
        fits_name = _need(unit_table, "tap_fits", "unit", str)
        targets.fits = TapFits.load(path.parent / fits_name, corners, states, groups)
    return targets


def load_unit_figures(path, small_scale):
    """Unit bench figures at each corner of the supply and temperature box."""
    raw = read_toml(path, "the unit figures")
    corners = {}
    for name, entry in _need(raw, "corner", str(path), dict).items():
        values = {key: float(_need(entry, key, f"{path}: corner.{name}")) for key in CORNER_KEYS}
        for key, value in values.items():
            if value <= 0:
                kind = "negative capacitance" if key.endswith("_ff") else "a quality factor or scale that is not positive"
                raise SynthesisError(f"{path}: corner.{name}: {kind}, {key} = {value}")
        corners[name] = UnitCorner((values["con_135_ff"] * 1e-15, values["qon_135"]),
                                   (values["con_135_small_ff"] * 1e-15, values["qon_135_small"]),
                                   (values["coff_155_ff"] * 1e-15, values["qoff_155"]),
                                   (values["coff_155_small_ff"] * 1e-15, values["qoff_155_small"]),
                                   small_scale, values["mim_factor"],
                                   (values["con_135_mim_ff"] / values["con_135_ff"] - 1) / MIM_STEP,
                                   (values["coff_155_mim_ff"] / values["coff_155_ff"] - 1) / MIM_STEP)
    if "tt" not in corners:
        raise SynthesisError(f"{path}: missing key 'corner.tt'")
    return corners


# DESIGN VECTOR

def design_keys(groups):
    keys = ["zc2_ohm", "theta_z1_deg", "theta_z2_deg", "cm_z1_ff", "cm_z2_ff", "p_narrow", "p_wide"]
    return keys + [f"scale_{group}_{arm}" for group, entry in groups.items() for arm in entry.arms]


def check_design(design, groups):
    """A negative or out-of-range value is a failed synthesis, never a circuit."""
    for arm in ARMS:
        if design[f"cm_{arm}_ff"] < 0:
            raise SynthesisError(f"negative capacitance: Cm of the {arm} arms is {design[f'cm_{arm}_ff']:.2f} fF")
        if design[f"theta_{arm}_deg"] <= 0:
            raise SynthesisError(f"the {arm} arm has a line of {design[f'theta_{arm}_deg']:.2f} degrees")
        for group in (name for name, entry in groups.items() if arm in entry.arms):
            if design[f"scale_{group}_{arm}"] < 0:
                raise SynthesisError(f"negative capacitance: group {group} on the {arm} arms has scale "
                                     f"{design[f'scale_{group}_{arm}']:.3f}")
    if not 0 <= design["p_narrow"] < design["p_wide"] < 1:
        raise SynthesisError(f"tap positions must satisfy 0 <= P narrow < P wide < 1, not "
                             f"{design['p_narrow']:.3f} and {design['p_wide']:.3f}")


# RING MODEL

def arm_layout(design, arm):
    """Positions along one arm from its first corner, in degrees at f_high: segments and tap names."""
    theta = design[f"theta_{arm}_deg"]
    narrow, wide = design["p_narrow"] * theta, design["p_wide"] * theta
    points = [("wide1", theta - wide), ("narrow1", theta - narrow), ("centre", theta),
              ("narrow2", theta + narrow), ("wide2", theta + wide)]
    return points, 2 * theta


def tap_groups(targets, arm, tap):
    return [group for group, entry in targets.groups.items() if tap.startswith(entry.tap) and arm in entry.arms]


def pin_name(targets, arm, tap, group):
    """The bank pin of a group's strap: n1, w2 and so on, with a b for the second unit at a tap."""
    groups = tap_groups(targets, arm, tap)
    base = {"wide": "w", "narrow": "n"}[tap[:-1]] + tap[-1]
    return base + ("b" * groups.index(group))


def _line(targets, frequency, impedance, theta_deg):
    return network.lumped_line(frequency, impedance, theta_deg, targets.f_high, targets.quality,
                               targets.quality_frequency, targets.max_section_deg)


_ARM_LINES = {}


def arm_lines(targets, design, arm, frequency):
    """Chain matrices of the line pieces of one arm between its taps, and of the tap run. They do not
    follow the corner or the state, so they are kept for the last few designs asked for."""
    impedance = targets.published["zc1_ohm"] if arm == "z1" else design["zc2_ohm"]
    points, length = arm_layout(design, arm)
    layout = targets.layout
    key = (targets.f_high, targets.quality, targets.quality_frequency, targets.max_section_deg, layout["tap_run_ohm"],
           layout["tap_run_um"], layout["um_per_degree"], impedance, tuple(place for _, place in points), length,
           frequency[0], frequency[-1], len(frequency))
    if key not in _ARM_LINES:
        if len(_ARM_LINES) > 64:
            _ARM_LINES.clear()
        places = [0.0] + [place for _, place in points] + [length]
        pieces = [_line(targets, frequency, impedance, later - earlier) for earlier, later in zip(places, places[1:])]
        run = _line(targets, frequency, layout["tap_run_ohm"], layout["tap_run_um"] / layout["um_per_degree"])
        _ARM_LINES[key] = (pieces, run)
    return _ARM_LINES[key]


def _terminated(chain, load):
    """Input admittance of a two-port given by its chain matrix, with a shunt load at its far port."""
    return (chain[..., 1, 0] + chain[..., 1, 1] * load) / (chain[..., 0, 0] + chain[..., 0, 1] * load)


def ring_s_parameters(targets, design, state, corner, frequency, mim=1.0):
    """S-parameters of the whole lossy ring with every unit at its tap, ports at the ends of one z2 arm.
    mim scales every MIM and wire load by that much on top of the corner's own factor.

    Each arm is one chain of line pieces and tap loads, and each unit hangs on its own drawn strap,
    whose run is folded into the tap's load, so only the four corners are nodes."""
    unit = targets.corners[corner]
    frequency = np.asarray(frequency, dtype=float)
    omega = 2 * np.pi * frequency
    correction = targets.fits.correction(targets, corner, state) if targets.fits else None
    capacitor = unit.mim_factor * mim
    wire = 1j * omega * targets.wire_load * capacitor
    chains = {}
    for arm in ARMS:
        pieces, run = arm_lines(targets, design, arm, frequency)
        points, _ = arm_layout(design, arm)
        chain = pieces[0]
        for (tap, _), piece in zip(points, pieces[1:]):
            load = np.zeros_like(omega, dtype=complex)
            loaded = tap == "centre"
            if tap == "centre":
                centre = design[f"cm_{arm}_ff"] + (targets.centre_load_ff[corner, arm] if targets.centre_load_ff else 0.0)
                load += 1j * omega * centre * 1e-15 * capacitor
                if correction:
                    load += correction(arm, "c", frequency)
            for group in tap_groups(targets, arm, tap):
                unit_load = unit.admittance(frequency, design[f"scale_{group}_{arm}"], group in state.groups, mim)
                if correction:
                    unit_load = unit_load + correction(arm, pin_name(targets, arm, tap, group), frequency)
                load += _terminated(run, unit_load)
                loaded = True
            # A tap that carries no unit is only a joint of two line sections, with no wire.
            if loaded:
                load += wire
            chain = chain @ network.shunt(load) @ piece
        chains[arm] = network.two_port_admittance(chain)
    nodal = network.Nodal(frequency, 4)
    for arm, first, last in (("z2", 0, 1), ("z1", 1, 2), ("z2", 2, 3), ("z1", 3, 0)):
        nodal.two_port(first, last, chains[arm])
    for corner_node in (2, 3):
        nodal.shunt(corner_node, wire)
    return nodal.s_parameters()


def sweep_frequency(targets, points=None):
    start, stop, report_points, _ = targets.sweep
    return np.linspace(start * 1e9, stop * 1e9, int(points or report_points))


def solve_state(targets, design, state, corner, frequency=None, mim=1.0):
    frequency = sweep_frequency(targets) if frequency is None else frequency
    s = ring_s_parameters(targets, design, state, corner, frequency, mim)
    return measure.measure_state(frequency, s[:, 1, 0], s[:, 0, 0], state.target_hz, state.name)


# FOOTPRINTS

BANKS = {"z1": "arm_bank_z1", "z2": "arm_bank_z2"}


def placement(targets):
    return footprint.PLACEMENT if targets.placement is None else targets.placement


def landing(targets, arm, group):
    try:
        return placement(targets)[BANKS[arm]][group][1]
    except KeyError:
        raise SynthesisError(f"{BANKS[arm]} places no unit of group {group}") from None


def strap_shift(targets, arm, tap):
    """How far inward of the drawn tap offset a tap's straps are centred, um. The ring joins a unit at
    its strap's centre, so the synthesis places that point, and the drawing gets the offset."""
    shifts = set()
    for group in tap_groups(targets, arm, tap + "1"):
        outer, inner = footprint.strap_span(targets.layout["tap_run_width_um"], landing(targets, arm, group))
        shifts.add(round((outer + inner) / 2, 6))
    if len(shifts) > 1:
        raise SynthesisError(f"the {tap} taps of the {arm} arms hold straps on different landings")
    return shifts.pop() if shifts else 0.0


def wide_limit(targets, design):
    """Largest P of the wide taps at which every strap there ends inside the arm."""
    limit = 0.98
    for arm in ARMS:
        if not any(tap_groups(targets, arm, "wide1")):
            continue
        half = design[f"theta_{arm}_deg"] * targets.layout["um_per_degree"]
        for group in tap_groups(targets, arm, "wide1"):
            outer, _ = footprint.strap_span(targets.layout["tap_run_width_um"], landing(targets, arm, group))
            # 10 nm more for the netlist's rounding of the offset
            limit = min(limit, 1 - (strap_shift(targets, arm, "wide") - outer + footprint.MARGIN + 0.01) / half)
    return limit


def tap_offset(targets, design, arm, tap):
    """Drawn offset of a tap from its arm's centre, um."""
    position = design[f"theta_{arm}_deg"] * design[f"p_{tap}"] * targets.layout["um_per_degree"]
    return position + strap_shift(targets, arm, tap)


def bank_placements(targets, design, held=None):
    """Every bank's units placed as they will be drawn: {bank: (placements, half arm in um)}."""
    banks = {}
    for arm, bank in BANKS.items():
        units = []
        for group in (name for name, entry in targets.groups.items() if arm in entry.arms):
            size = unit_size(targets, design[f"scale_{group}_{arm}"], (held or {}).get((group, arm)))
            offset = tap_offset(targets, design, arm, targets.groups[group].tap)
            for number, sign in ((1, -1), (2, 1)):
                units.append({"name": f"{group}{number}", "group": group, "tap_um": sign * offset, "fingers": size["ng"],
                              "finger_um": size["wn"] / size["ng"], "ct_side_um": size["ct_side"],
                              "cb_side_um": size["cb_side"]})
        half = design[f"theta_{arm}_deg"] * targets.layout["um_per_degree"]
        try:
            banks[bank] = footprint.place(bank, units, targets.layout["tap_run_width_um"], placement(targets)), half
        except footprint.FootprintError as error:
            raise SynthesisError(f"{bank} cannot be drawn: {error}") from None
    return banks


def check_footprints(targets, design, held=None):
    """Every bank placed as it will be drawn, before anything is drawn."""
    for bank, (placements, half) in bank_placements(targets, design, held).items():
        try:
            footprint.check_bank(placements, half)
        except footprint.FootprintError as error:
            raise SynthesisError(f"{bank} cannot be drawn: {error}") from None


def footprint_clearance(targets, design, held=None):
    """The least room left by any bank's units, um; negative where a bank cannot be drawn."""
    return min(footprint.clearance(placements, half) for placements, half in bank_placements(targets, design, held).values())


# OUTPUTS

def on_grid(value, grid):
    return round(value / grid) * grid


def unit_size(targets, scale, held=None):
    """Kit sizes of a unit at a scale of the reference unit, with the reference's finger width.
    Fingers and MIM sides are put on the 10 nm grid that the PCells draw, and a MIM is kept at the
    kit's least size; a small unit's Cb can sit there, a little above its scaled value.

    A drawn size in held is kept while the optimum lies within one step of it, and a finger count
    keeps its parity, because the parity moves the stack's junction areas by several percent, a
    step that the unit model does not have."""
    unit = targets.unit
    exact = scale * unit["ng"]
    fingers = max(1, round(exact))
    if held:
        if abs(exact - held["ng"]) <= 1:
            fingers = held["ng"]
        elif fingers % 2 != held["ng"] % 2:
            fingers = max(1, fingers + (1 if exact > fingers else -1))
    finger = on_grid(scale * unit["wn_um"] / fingers, FINGER_GRID_UM)
    size = {"wn": fingers * finger, "ng": fingers,
            "ct_side": mim_side(scale * unit["ct_ff"]), "cb_side": mim_side(scale * unit["cb_ff"])}
    if held:
        if held["ng"] == fingers and abs(size["wn"] - held["wn"]) <= fingers * FINGER_GRID_UM + 1e-9:
            size["wn"] = held["wn"]
        for key in ("ct_side", "cb_side"):
            if abs(size[key] - held[key]) <= MIM_GRID_UM + 1e-9:
                size[key] = held[key]
    return size


HELD_LINE = re.compile(r"\.param (\w+)_(z[12])_wn=([\d.]+)u \1_\2_ng=(\d+) \1_\2_ct_side=([\d.]+)u \1_\2_cb_side=([\d.]+)u")


def held_sizes(path):
    """The unit sizes of the netlist that the banks were last drawn from, or none where there is no such file."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        return {}
    except OSError as error:
        raise SynthesisError(f"{path}: cannot read the drawn sizes ({error.strerror})") from None
    return {(match[1], match[2]): {"wn": float(match[3]), "ng": int(match[4]), "ct_side": float(match[5]),
                                   "cb_side": float(match[6])} for match in HELD_LINE.finditer(text)}


def mim_side(capacitance_ff):
    return max(on_grid(math.sqrt(capacitance_ff / MIM_AREA_FF_PER_UM2), MIM_GRID_UM), MIM_MIN_SIDE_UM)


def segment_lengths(design, arm):
    theta = design[f"theta_{arm}_deg"]
    return {"inner": theta * design["p_narrow"], "middle": theta * (design["p_wide"] - design["p_narrow"]),
            "outer": theta * (1 - design["p_wide"])}


def netlist_text(targets, design, command, held=None):
    lines = [f"* Generated by `{command}`; do not edit.", ""]
    lines.append("* BAND CODES, code1 code0 of each state")
    for state in targets.states:
        lines.append(f".param code1_{state.name}={state.code[0]} code0_{state.name}={state.code[1]}")
    lines += ["", "* CENTRE CAPACITORS"]
    for arm in ARMS:
        lines.append(f".param cm_{arm}_side={mim_side(design[f'cm_{arm}_ff']):.2f}u")
    lines += ["", "* TUNING UNITS"]
    for group, entry in targets.groups.items():
        for arm in entry.arms:
            size = unit_size(targets, design[f"scale_{group}_{arm}"], (held or {}).get((group, arm)))
            lines.append(f".param {group}_{arm}_wn={size['wn']:.2f}u {group}_{arm}_ng={size['ng']} "
                         f"{group}_{arm}_ct_side={size['ct_side']:.2f}u {group}_{arm}_cb_side={size['cb_side']:.2f}u")
    layout = targets.layout
    lines += ["", "* TAP POSITIONS, from the arm centre along the line"]
    for arm in ARMS:
        for tap, name in (("narrow", "tap"), ("wide", "wide_tap")):
            lines.append(f".param {arm}_{name}_offset={tap_offset(targets, design, arm, tap):.2f}u")
        lines.append(f".param {arm}_half_arm={design[f'theta_{arm}_deg'] * layout['um_per_degree']:.2f}u")
    lines += ["", "* LINE SEGMENTS"]
    impedance = {"z1": targets.published["zc1_ohm"], "z2": design["zc2_ohm"]}
    segments = [(f"line_{arm}_{name}", impedance[arm], theta)
                for arm in ARMS for name, theta in segment_lengths(design, arm).items()]
    segments.append(("tap_run", layout["tap_run_ohm"], layout["tap_run_um"] / layout["um_per_degree"]))
    for name, ohm, theta in segments:
        lines += network.line_subcircuit(name, ohm, theta, targets.f_high, targets.quality, targets.quality_frequency,
                                         targets.max_section_deg)
    return "\n".join(lines) + "\n"


def write_s2p(path, frequency, s, first_line):
    """A 50 ohm Touchstone file of a two-port sweep, under a first comment line."""
    import skrf

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    network_file = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)
    network_file.write_touchstone(str(path.with_suffix("")), write_z0=False)
    path.write_text(f"! {first_line}\n" + path.read_text())


def write_touchstone(targets, design, folder, command):
    frequency = sweep_frequency(targets)
    for state in targets.states:
        s = ring_s_parameters(targets, design, state, "tt", frequency)
        write_s2p(Path(folder) / f"ring_filter_{state.name}.s2p", frequency, s,
                  f"Generated by `{command}` from the synthesis model at tt, code {state.code}")


def report_text(targets, design, corners):
    results = {(state.name, corner): solve_state(targets, design, state, corner)
               for state in targets.states for corner in corners}
    rows = ["| state | code | corner | f0 (GHz) | error (%) | 3-dB bandwidth (GHz) | insertion loss (dB) | return loss (dB) |",
            "|---|---|---|---|---|---|---|---|"]
    spread = ["| state | lowest (%) | highest (%) | middle (%) | MIM share at tt |", "|---|---|---|---|---|"]
    for state in targets.states:
        for corner in corners:
            result = results[state.name, corner]
            band = result.passband
            rows.append(f"| {state.name} | {state.code} | {corner} | {band.centre_hz / 1e9:.2f} | "
                        f"{result.centre_offset_pct:+.2f} | {band.bandwidth_hz / 1e9:.2f} | "
                        f"{band.insertion_loss_db:.2f} | {band.return_loss_db:.1f} |")
        offsets = [results[state.name, corner].centre_offset_pct for corner in corners]
        spread.append(f"| {state.name} | {min(offsets):+.2f} | {max(offsets):+.2f} | "
                      f"{0.5 * (min(offsets) + max(offsets)):+.2f} | {mim_share(targets, design, state):.3f} |")
    values = "\n".join(f"| {key} | {value:.6f} |" for key, value in design.items())
    return ("\n".join(rows) + "\n\n" + "\n".join(spread) +
            "\n\n| design value | solved |\n|---|---|\n" + values + "\n")


def mim_share(targets, design, state, step=0.01):
    """Share of the state's capacitance that follows the MIM corner: -2 d ln f0 / d ln C_MIM at tt."""
    low = solve_state(targets, design, state, "tt", mim=1 - step).passband.centre_hz
    high = solve_state(targets, design, state, "tt", mim=1 + step).passband.centre_hz
    return -2 * math.log(high / low) / math.log((1 + step) / (1 - step))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ringfilter.synthesis")
    parser.add_argument("targets")
    parser.add_argument("--netlist", default="spice/ring_params.sp")
    parser.add_argument("--touchstone", default="build/synthesis")
    parser.add_argument("--report", default="build/synthesis/report.md")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    arguments = parser.parse_args(argv)
    from . import solver

    command = "python3 -m ringfilter.synthesis " + arguments.targets
    # Every output is computed before any is written, so a failed state leaves the old files whole.
    try:
        targets = load_targets(arguments.targets)
        corners = list(targets.corners)
        search = solver.Search.load(targets)
        held = held_sizes(arguments.netlist)
        results = solver.multistart(targets, search, corners, workers=arguments.workers, held=held)
        chosen, solve = solver.pick(results)
        design = solve.design
        check_footprints(targets, design, held)
        report = report_text(targets, design, corners) + "\n" + solver.report_text(results, chosen, solve, targets)
        netlist = netlist_text(targets, design, command, held)
    except (SynthesisError, measure.MeasurementError) as error:
        print(f"synthesis: {error}", file=sys.stderr)
        return 1
    Path(arguments.netlist).write_text(netlist)
    Path(arguments.report).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.report).with_name("design.toml").write_text(
        f"# Generated by `{command}`: the solved design of the last run.\n[design]\n" +
        "".join(f"{key} = {value:.6f}\n" for key, value in design.items()))
    write_touchstone(targets, design, arguments.touchstone, command)
    Path(arguments.report).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.report).write_text(report)
    print(report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
