"""Two-section branch-line 3-dB hybrid of the notch path, from lumped lossy line sections."""

import argparse
import math
import sys
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import least_squares, minimize

from . import network
from .synthesis import SynthesisError, _need, read_toml

PLAN_OHM = {"outer": 120.0, "middle": 55.0, "series": 37.5}
ARMS = ("outer", "middle", "series")
ISOLATION_BAND = (110e9, 170e9)
RETURN_LOSS_BAND = (110e9, 180e9)
REFLECTION_PHASES = 12
BAND_STARTS = ((120.0, 55.0, 37.5, 90.0), (122.0, 52.0, 36.5, 92.0), (110.0, 50.0, 37.0, 90.0), (130.0, 60.0, 40.0, 91.0))

# Nodes 0 to 3 are ports 1 to 4. The direct line runs 1, top, 2 and the coupled line 4, bottom, 3.
TOP, BOTTOM = 4, 5
BRANCHES = (("series", 0, TOP), ("series", TOP, 1), ("series", 3, BOTTOM), ("series", BOTTOM, 2),
            ("outer", 0, 3), ("middle", TOP, BOTTOM), ("outer", 1, 2))


@dataclass(frozen=True)
class Design:
    centre_hz: float
    outer_ohm: float
    middle_ohm: float
    series_ohm: float
    quality: float = None            # None gives lossless distributed lines
    quality_frequency: float = 150e9
    max_section_deg: float = 10.0
    wire_load: float = 0.0           # at each of the six junctions
    arm_deg: float = 90.0            # every arm at the centre before the wire loads are taken off
    solved: bool = False

    def impedance(self, arm):
        return getattr(self, f"{arm}_ohm")

    def lengths_deg(self):
        """Arm lengths at the centre, shortened so that each junction's wire load stands in for line.

        The load at a junction is shared over the arms that meet there in proportion to their
        capacitance per degree, so every arm loses the same angle at that end."""
        omega = 2 * np.pi * self.centre_hz
        per_degree = {arm: math.radians(1) / (omega * self.impedance(arm)) for arm in ARMS}
        port = self.wire_load / (per_degree["outer"] + per_degree["series"])
        middle = self.wire_load / (per_degree["middle"] + 2 * per_degree["series"])
        return {"outer": self.arm_deg - 2 * port, "middle": self.arm_deg - 2 * middle,
                "series": self.arm_deg - port - middle}

    def sections(self, arm):
        return network.section_values(self.impedance(arm), self.lengths_deg()[arm], self.centre_hz,
                                      self.quality, self.quality_frequency, self.max_section_deg)


# S-PARAMETERS

def arm_matrix(frequency, design, arm):
    theta = design.lengths_deg()[arm]
    if design.quality is None:
        return network.line(frequency, design.impedance(arm), theta, design.centre_hz)
    return network.lumped_line(frequency, design.impedance(arm), theta, design.centre_hz, design.quality,
                               design.quality_frequency, design.max_section_deg)


def nodal(frequency, design):
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    solution = network.Nodal(frequency, 6)
    pieces = {arm: network.two_port_admittance(arm_matrix(frequency, design, arm)) for arm in ARMS}
    for arm, first, second in BRANCHES:
        solution.two_port(first, second, pieces[arm])
    for node in range(6):
        solution.shunt(node, 2j * np.pi * frequency * design.wire_load)
    return solution


def s_matrix(frequency, design):
    """S-matrix (n, 4, 4): port 1 input, 2 direct, 3 coupled, 4 isolated, 50 ohm."""
    return nodal(frequency, design).s_parameters(ports=(0, 1, 2, 3))


def terminated(s, reflection_2, reflection_3):
    """Two-port between ports 1 and 4 with ports 2 and 3 ending in the given reflections."""
    s = np.asarray(s, dtype=complex)
    count = s.shape[0]
    loads = np.zeros((count, 2, 2), dtype=complex)
    loads[:, 0, 0] = np.broadcast_to(reflection_2, (count,))
    loads[:, 1, 1] = np.broadcast_to(reflection_3, (count,))
    outer, inner = [0, 3], [1, 2]
    s_oo = s[:, outer][:, :, outer]
    s_oi = s[:, outer][:, :, inner]
    s_io = s[:, inner][:, :, outer]
    s_ii = s[:, inner][:, :, inner]
    return s_oo + s_oi @ loads @ np.linalg.solve(np.eye(2) - s_ii @ loads, s_io)


# IDEAL DESIGN

def centre_residuals(design):
    s = s_matrix(design.centre_hz, design)[0]
    return np.array([s[0, 0].real, s[0, 0].imag, s[3, 0].real, s[3, 0].imag, abs(s[1, 0]) - abs(s[2, 0])])


def solve_ideal(centre, start=None, held=()):
    """Impedances that match, isolate and split equally at the centre on lossless lines.

    For a lossless hybrid with both mirror symmetries the match and the isolation are one
    condition, so the three impedances carry only two conditions. The solve moves the free
    impedances from the start onto that family and returns where it lands."""
    start = dict(PLAN_OHM if start is None else start)
    free = [arm for arm in ARMS if arm not in held]
    if not free:
        raise SynthesisError("hybrid: every impedance is held, so there is nothing to solve")

    def design_of(values):
        ohm = dict(start, **dict(zip(free, values)))
        return Design(centre, ohm["outer"], ohm["middle"], ohm["series"])

    result = least_squares(lambda values: centre_residuals(design_of(values)),
                           [start[arm] for arm in free], bounds=(10.0, 200.0), xtol=1e-14, ftol=1e-14, gtol=1e-14)
    if np.abs(result.fun).max() > 1e-6:
        raise SynthesisError(f"hybrid: no exact centre from {start} with {', '.join(held) or 'nothing'} held "
                             f"(worst residual {np.abs(result.fun).max():.2e})")
    return replace(design_of(result.x), solved=True)


# BAND DESIGN

def path_return_loss_db(s):
    """Worst return loss of the path with both ports 2 and 3 ending in one full reflection of any phase."""
    phases = np.exp(2j * np.pi * np.arange(REFLECTION_PHASES) / REFLECTION_PHASES)
    return min(float((-db(terminated(s, reflection, reflection)[:, 0, 0])).min()) for reflection in phases)


def solve_band(design, path_return_loss_min_db, starts=BAND_STARTS, evaluations=1500):
    """Impedances and arm length of the widest isolation over 110 to 170 GHz on the lumped, loaded
    lines, with the path's return loss over 110 to 180 GHz held to the given floor."""
    frequency = np.linspace(*RETURN_LOSS_BAND, 71)
    band = frequency <= ISOLATION_BAND[1] + 1

    def design_of(values):
        return replace(design, outer_ohm=values[0], middle_ohm=values[1], series_ohm=values[2], arm_deg=values[3],
                       solved=True)

    def cost(values):
        if min(values[:3]) <= 10.0:
            return 1e3
        s = s_matrix(frequency, design_of(values))
        isolation = float((-db(s[band, 3, 0])).min())
        return -isolation + 30 * max(0.0, path_return_loss_min_db - path_return_loss_db(s))

    results = [minimize(cost, start, method="Nelder-Mead", options={"maxfev": evaluations, "xatol": 1e-3, "fatol": 1e-4})
               for start in starts]
    best = min(results, key=lambda result: result.fun)
    return design_of(best.x)


# FIGURES

def db(value):
    return 20 * np.log10(np.abs(value))


def sweep_frequency(points=361):
    return np.linspace(100e9, 190e9, points)


def band_figures(frequency, column, centre):
    """Figures from the port 1 column (n, 4) of a sweep that holds both bands and the centre."""
    frequency = np.asarray(frequency, dtype=float)
    column = np.asarray(column, dtype=complex)
    isolation_band = (frequency >= ISOLATION_BAND[0] - 1) & (frequency <= ISOLATION_BAND[1] + 1)
    match_band = (frequency >= RETURN_LOSS_BAND[0] - 1) & (frequency <= RETURN_LOSS_BAND[1] + 1)
    if frequency.min() > RETURN_LOSS_BAND[0] + 1 or frequency.max() < RETURN_LOSS_BAND[1] - 1:
        raise SynthesisError(f"hybrid: the sweep of {frequency.min() / 1e9:g} to {frequency.max() / 1e9:g} GHz "
                             "does not cover 110 to 180 GHz")
    at = np.abs(frequency - centre).argmin()
    if abs(frequency[at] - centre) > 1e-6 * centre:
        raise SynthesisError(f"hybrid: the sweep has no point at the centre, {centre / 1e9:g} GHz")
    isolation = -db(column[isolation_band, 3])
    return_loss = -db(column[match_band, 0])
    imbalance = db(column[isolation_band, 1]) - db(column[isolation_band, 2])
    direct, coupled = column[at, 1], column[at, 2]
    return {
        "isolation_worst_db": float(isolation.min()),
        "isolation_worst_ghz": float(frequency[isolation_band][isolation.argmin()] / 1e9),
        "isolation_centre_db": float(-db(column[at, 3])),
        "return_loss_worst_db": float(return_loss.min()),
        "return_loss_worst_ghz": float(frequency[match_band][return_loss.argmin()] / 1e9),
        "imbalance_centre_db": float(db(direct) - db(coupled)),
        "imbalance_worst_db": float(imbalance[np.abs(imbalance).argmax()]),
        "quadrature_centre_deg": float(np.degrees(np.angle(coupled / direct))),
        "through_loss_centre_db": float(-10 * np.log10(abs(direct) ** 2 + abs(coupled) ** 2)),
    }


def figures(design):
    frequency = sweep_frequency()
    return band_figures(frequency, s_matrix(frequency, design)[:, :, 0], design.centre_hz)


# TARGETS TABLE

def _positive(table, key, where):
    value = float(_need(table, key, where))
    if value <= 0:
        raise SynthesisError(f"{where}: {key} must be positive, not {value:g}")
    return value


def load(raw, where):
    """Hybrid of the [hybrid] and [line] tables. Impedances given under [hybrid] are held and the
    others solved; max_section_deg under [hybrid] overrides the line's."""
    table = _need(raw, "hybrid", where, dict)
    line = _need(raw, "line", where, dict)
    centre = _positive(table, "centre_ghz", "hybrid") * 1e9
    section_table = table if "max_section_deg" in table else line
    wire_load = float(_need(line, "wire_load_ff", "line")) * 1e-15
    if wire_load < 0:
        raise SynthesisError(f"line: wire_load_ff must not be negative, not {wire_load * 1e15:g}")
    held = {arm: _positive(table, f"{arm}_ohm", "hybrid") for arm in ARMS if f"{arm}_ohm" in table}
    if len(held) == len(ARMS):
        ideal = Design(centre, held["outer"], held["middle"], held["series"])
    else:
        ideal = solve_ideal(centre, dict(PLAN_OHM, **held), tuple(held))
    arm_deg = _positive(table, "arm_deg", "hybrid") if "arm_deg" in table else 90.0
    return replace(ideal, arm_deg=arm_deg, quality=_positive(line, "quality", "line"),
                   quality_frequency=_positive(line, "quality_ghz", "line") * 1e9,
                   max_section_deg=_positive(section_table, "max_section_deg", "hybrid" if section_table is table else "line"),
                   wire_load=wire_load)


def load_design(path):
    return load(read_toml(path, "the notch targets file"), str(path))


# NETLIST

def line_subcircuits(design, prefix="hybrid"):
    lines, lengths = [], design.lengths_deg()
    for arm in ARMS:
        lines += network.line_subcircuit(f"{prefix}_{arm}", design.impedance(arm), lengths[arm], design.centre_hz,
                                         design.quality, design.quality_frequency, design.max_section_deg)
    return "\n".join(lines) + "\n"


def report_text(design, band=None):
    ideal = solve_ideal(design.centre_hz)
    rows = ["| design | outer (ohm) | middle (ohm) | series (ohm) | isolation, 110 to 170 GHz (dB) "
            "| return loss, 110 to 180 GHz (dB) | imbalance at centre (dB) | through loss (dB) |",
            "|---|---|---|---|---|---|---|---|"]
    path_rows = ["| design | ports 2 and 3 | path return loss, 110 to 180 GHz (dB) | path loss at centre (dB) |",
                 "|---|---|---|---|"]
    frequency = np.linspace(*RETURN_LOSS_BAND, 281)
    lossy = dict(quality=design.quality, quality_frequency=design.quality_frequency,
                 max_section_deg=design.max_section_deg, wire_load=design.wire_load)
    for name, case in (("centre solve, lossless", ideal), ("centre solve, lumped", replace(ideal, **lossy)),
                       ("this design, lossless", replace(design, quality=None, wire_load=0.0)),
                       ("this design, lumped", design)) + ((("band solve, lumped", band),) if band else ()):
        result = figures(case)
        rows.append(f"| {name} | {case.outer_ohm:.2f} | {case.middle_ohm:.2f} | {case.series_ohm:.2f} "
                    f"| {result['isolation_worst_db']:.2f} | {result['return_loss_worst_db']:.2f} "
                    f"| {result['imbalance_centre_db']:.2f} | {result['through_loss_centre_db']:.2f} |")
        if case.quality is None:
            continue
        s = s_matrix(frequency, case)
        at = np.abs(frequency - case.centre_hz).argmin()
        for load, reflection in (("shorted", -1.0), ("open", 1.0)):
            path = terminated(s, reflection, reflection)
            path_rows.append(f"| {name} | {load} | {(-db(path[:, 0, 0])).min():.2f} | {-db(path[at, 1, 0]):.2f} |")
        path_rows.append(f"| {name} | any full reflection | {path_return_loss_db(s):.2f} | |")
    text = "\n".join(rows) + "\n\n" + "\n".join(path_rows) + "\n"
    if band:
        text += ("\nTo hold the band solve, under [hybrid]:\n\n"
                 f"outer_ohm = {band.outer_ohm:.3f}\nmiddle_ohm = {band.middle_ohm:.3f}\n"
                 f"series_ohm = {band.series_ohm:.3f}\narm_deg = {band.arm_deg:.3f}\n")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ringfilter.hybrid")
    parser.add_argument("targets", nargs="?", default="design/notch_targets.toml")
    parser.add_argument("--band", type=float, metavar="DB",
                        help="also solve for the widest isolation with the path's return loss held to DB")
    arguments = parser.parse_args(argv)
    # The arms reach spice/notch_params.sp through the notch synthesis, so this only reports.
    try:
        design = load_design(arguments.targets)
        band = None if arguments.band is None else solve_band(design, arguments.band)
        report = report_text(design, band)
    except SynthesisError as error:
        print(f"hybrid: {error}", file=sys.stderr)
        return 1
    print(report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
