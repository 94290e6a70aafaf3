"""Bound study of the passband rows: the search run again over each of the design's freedoms.

Each row of the table changes one freedom of the landed design (the unit, the groups that the states
share, the line lengths, the z2 impedance or the tap positions) and runs the seeded search over the
nine ends of the box. It prints the largest least margin against the specification's limits and the
rows that the design with that margin and the goal-weighted design still miss."""

import argparse
import copy
import sys
import time
from pathlib import Path

import numpy as np

from . import measure, solver, synthesis
from .synthesis import Group, State, UnitCorner

STARTS = 4
# TopMetal2 over Metal1 at TM2.a's least width of 2.0 um: 3.716 aF/um2 and 32.318 aF/um of each edge
# (the kit's Magic extraction rules), 72.1 pF/m, so 92 ohm at the effective permittivity of 4.0.
ZC2_DRAWABLE_OHM = 92.0
PUBLISHED_LINES = {"theta_z1_deg": 22.7, "theta_z2_deg": 29.9}
CT_FF = (100, 170, 200, 240, 280, 320)   # reference units of design/unit_figures_ctN.toml, against the landed 130 fF

# displacement structures: groups, the groups of each state, start scales and their sides and landings
STRUCTURES = {
    "shared 135 group, z1 narrow against z2 wide": (
        {"a": Group("narrow", ("z2",)), "c": Group("narrow", ("z1", "z2")), "n": Group("narrow", ("z1",)),
         "w": Group("wide", ("z2",))},
        {"155": (), "145": ("a",), "135narrow": ("a", "c", "n"), "135wide": ("a", "c", "w")},
        {"scale_c_z1": 0.2, "scale_c_z2": 0.1, "scale_n_z1": 0.1, "scale_w_z2": 0.15},
        {"arm_bank_z1": {"c": (-1, "centre"), "n": (1, "centre")},
         "arm_bank_z2": {"a": (1, "centre"), "c": (-1, "edge"), "w": (-1, "end")}}),
    "shared 135 group on z1, displaced pair on z2": (
        {"a": Group("narrow", ("z2",)), "c": Group("narrow", ("z1",)), "n": Group("narrow", ("z2",)),
         "w": Group("wide", ("z2",))},
        {"155": (), "145": ("a",), "135narrow": ("a", "c", "n"), "135wide": ("a", "c", "w")},
        {"scale_c_z1": 0.27, "scale_n_z2": 0.1, "scale_w_z2": 0.15},
        {"arm_bank_z1": {"c": (-1, "centre")},
         "arm_bank_z2": {"a": (1, "centre"), "n": (-1, "edge"), "w": (-1, "end")}}),
    "shared 135 group on z1, displaced pair on z2, W beside A": (
        {"a": Group("narrow", ("z2",)), "c": Group("narrow", ("z1",)), "n": Group("narrow", ("z2",)),
         "w": Group("wide", ("z2",))},
        {"155": (), "145": ("a",), "135narrow": ("a", "c", "n"), "135wide": ("a", "c", "w")},
        {"scale_c_z1": 0.27, "scale_n_z2": 0.1, "scale_w_z2": 0.15},
        {"arm_bank_z1": {"c": (-1, "centre")},
         "arm_bank_z2": {"a": (1, "centre"), "n": (-1, "centre"), "w": (1, "end")}}),
    "shared 135 group on every arm, displaced pair on z2": (
        {"a": Group("narrow", ("z2",)), "c": Group("narrow", ("z1", "z2")), "n": Group("narrow", ("z2",)),
         "w": Group("wide", ("z2",))},
        {"155": (), "145": ("a",), "135narrow": ("a", "c", "n"), "135wide": ("a", "c", "w")},
        {"scale_c_z1": 0.2, "scale_c_z2": 0.08, "scale_n_z2": 0.08, "scale_w_z2": 0.15},
        {"arm_bank_z1": {"c": (-1, "centre")},
         "arm_bank_z2": {"a": (1, "centre"), "c": (-1, "edge"), "n": (1, "edge"), "w": (-1, "end")}}),
}


# DRAWN UNIT FROM THE PIN FITS

def _pin_admittance(points, impedance, frequency):
    admittance = 1 / impedance
    return complex(np.interp(frequency, points, admittance.real), np.interp(frequency, points, admittance.imag))


def drawn_unit(targets, fits=None):
    """Unit figures that carry the drawn banks' pins: at each end of the box, the on pins at 135 GHz
    and the off pins at 155 GHz fitted as capacitance and conductance affine in scale, read at the
    unit bench's two scales. Unlike the pin fits, these serve any structure of groups. Returns the
    corners and the extra capacitance that each arm's drawn centre carries over its Cm, fF."""
    fits = fits or targets.fits
    corners, centre = {}, {}
    small = targets.unit["small_scale"]
    for name, schematic in targets.corners.items():
        samples = {True: [], False: []}
        for state in targets.states:
            for arm in synthesis.ARMS:
                for tap, _ in synthesis.arm_layout(fits.design, arm)[0]:
                    for group in synthesis.tap_groups(targets, arm, tap):
                        points, impedance = fits.sweeps[name, state.name, f"{arm}_{synthesis.pin_name(targets, arm, tap, group)}"]
                        on = group in state.groups
                        frequency = 135e9 if on else 155e9
                        admittance = _pin_admittance(points, impedance, frequency)
                        samples[on].append((fits.design[f"scale_{group}_{arm}"], admittance.imag / (2 * np.pi * frequency),
                                            admittance.real))
        figures = {}
        for on, rows in samples.items():
            scale, capacitance, conductance = (np.array(column) for column in zip(*rows))
            matrix = np.column_stack([np.ones_like(scale), scale])
            c_fit = np.linalg.lstsq(matrix, capacitance, rcond=None)[0]
            g_fit = np.linalg.lstsq(matrix, conductance, rcond=None)[0]
            omega = 2 * np.pi * (135e9 if on else 155e9)
            figures[on] = [(c_fit[0] + c_fit[1] * at, omega * (c_fit[0] + c_fit[1] * at) / (g_fit[0] + g_fit[1] * at))
                           for at in (1.0, small)]
        corners[name] = UnitCorner(figures[True][0], figures[True][1], figures[False][0], figures[False][1], small,
                                   schematic.mim_factor, schematic.mim_share_on, schematic.mim_share_off)
        for arm in synthesis.ARMS:
            points, impedance = fits.sweeps[name, targets.states[0].name, f"{arm}_c"]
            extra = _pin_admittance(points, impedance, 155e9).imag / (2 * np.pi * 155e9) * 1e15
            centre[name, arm] = extra / schematic.mim_factor - fits.design[f"cm_{arm}_ff"]
    return corners, centre


def carried(schematic, other, drawn):
    """Unit figures of another schematic unit with the drawn wiring of the landed one added: the
    landed drawing's change of capacitance and conductance at each scale and state."""
    def admittance(pair, omega):
        capacitance, quality = pair
        return capacitance, omega * capacitance / quality

    corners = {}
    for name in schematic:
        fields = []
        for key, omega in (("on", 2 * np.pi * 135e9), ("on_small", 2 * np.pi * 135e9), ("off", 2 * np.pi * 155e9),
                           ("off_small", 2 * np.pi * 155e9)):
            c_old, g_old = admittance(getattr(schematic[name], key), omega)
            c_drawn, g_drawn = admittance(getattr(drawn[name], key), omega)
            c_new, g_new = admittance(getattr(other[name], key), omega)
            capacitance, conductance = c_new + c_drawn - c_old, g_new + g_drawn - g_old
            fields.append((capacitance, omega * capacitance / conductance))
        base = other[name]
        corners[name] = UnitCorner(*fields, base.small_scale, base.mim_factor, base.mim_share_on, base.mim_share_off)
    return corners


# VARIANTS

def with_unit(targets, corners, centre=None):
    changed = copy.deepcopy(targets)
    changed.corners, changed.fits = corners, None
    changed.centre_load_ff = centre
    return changed


def with_structure(targets, name):
    groups, members, scales, placement = STRUCTURES[name]
    changed = copy.deepcopy(targets)
    changed.groups = groups
    changed.states = [State(state.name, state.code, state.target_hz, members[state.name], state.aim_pct)
                      for state in targets.states]
    changed.placement = placement
    changed.start = {key: value for key, value in targets.start.items() if not key.startswith("scale_")}
    changed.start |= {"scale_a_z2": targets.start["scale_a_z2"]} | scales
    return changed


def with_goals(targets, **goals):
    changed = copy.deepcopy(targets)
    changed.goals = dict(changed.goals) | goals
    return changed


def variants(targets, rows_fits=None):
    """(freedom, setting, targets, values held out of the search)."""
    schematic = targets.corners
    drawn, centre = drawn_unit(targets)
    landed = with_unit(targets, drawn, centre)
    found = [("unit", "drawn, pin fits of each pin (the synthesis)", targets, {}),
             ("unit", "schematic, unit bench alone", with_unit(targets, schematic), {}),
             ("unit", "drawn, folded array, as one unit for every pin", landed, {})]
    if rows_fits is not None:
        rows, rows_centre = drawn_unit(targets, rows_fits)
        found.append(("unit", "drawn, two rows joined by a middle lead", with_unit(targets, rows, rows_centre), {}))
    else:
        found.append(("unit", "drawn, two rows joined by a middle lead", None, {}))
    largest = None
    for ct in CT_FF:
        other = synthesis.load_unit_figures(targets.path.parent / f"unit_figures_ct{ct}.toml", targets.unit["small_scale"])
        found.append(("unit", f"Ct {ct} fF a reference unit, schematic", with_unit(targets, other), {}))
        largest = with_unit(targets, carried(schematic, other, drawn), centre)
        found.append(("unit", f"Ct {ct} fF a reference unit, landed wiring added", largest, {}))
    for name in STRUCTURES:
        found.append(("groups", name, with_structure(landed, name), {}))
    for name, factor in (("20 % shorter", 0.8), ("20 % longer", 1.2)):
        held = {key: targets.start[key] * factor for key in PUBLISHED_LINES}
        found.append(("lines", f"held {name} than the landed start", landed, held))
    found.append(("lines", "held at the published cell's 22.7 and 29.9 degrees", landed, dict(PUBLISHED_LINES)))
    found.append(("z2 impedance", f"up to {ZC2_DRAWABLE_OHM:g} ohm", with_goals(landed, zc2_max_ohm=ZC2_DRAWABLE_OHM), {}))
    for position in (0.6, 0.75):
        found.append(("taps", f"narrow taps up to P = {position}", with_goals(landed, narrow_max_position=position), {}))
    found.append(("combined", f"Ct {CT_FF[-1]} fF with landed wiring, z2 up to {ZC2_DRAWABLE_OHM:g} ohm, narrow taps up to P = 0.6",
                  with_goals(largest, zc2_max_ohm=ZC2_DRAWABLE_OHM, narrow_max_position=0.6), {}))
    return found


def run_variant(targets, search, held, workers):
    space = solver.Space(targets, fixed=held)
    started = time.monotonic()
    results = solver.multistart(targets, search, list(targets.corners), start=targets.start | held,
                                workers=workers, space=space)
    drawable = [result for result in results if not result.feasible.drawable] or results
    best = max(drawable, key=lambda result: (result.feasible.least_margin, -result.start))
    goal = min(results, key=lambda result: (result.goal_cost, result.start))
    return best, goal, time.monotonic() - started, sum(result.evaluations for result in results)


def worst_rows(solve, count=3):
    ordered = sorted(solve.rows.items(), key=lambda item: item[1])
    return ", ".join(f"{name} {100 * margin:+.1f} %" for name, margin in ordered[:count] if margin < 0) or "none"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ringfilter.bounds")
    parser.add_argument("targets")
    parser.add_argument("--rows-fits", help="pin fits of the banks drawn with the stack in two rows")
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--report", default="build/synthesis/bounds.md")
    arguments = parser.parse_args(argv)
    command = "python3 -m ringfilter.bounds " + " ".join(argv if argv is not None else sys.argv[1:])
    try:
        targets = synthesis.load_targets(arguments.targets)
        search = solver.Search.load(targets)
        search = solver.Search(min(search.starts, STARTS), search.seed, search.spread, search.feasibility_evaluations,
                               search.limits, search.bandwidth)
        rows_fits = None
        if arguments.rows_fits:
            rows_fits = synthesis.TapFits.load(arguments.rows_fits, targets.corners, targets.states, targets.groups)
        found = variants(targets, rows_fits)
    except (synthesis.SynthesisError, measure.MeasurementError, OSError) as error:
        print(f"bounds: {error}", file=sys.stderr)
        return 1
    lines = [f"Generated by `{command}`: {search.starts} seeded starts a row, synthesis model over the nine ends of the "
             "box. Margins are shares of each row's limit (centre 4 %, loss 9 dB, return loss 10 dB, bandwidth "
             "difference 2 GHz); negative is a miss.", "",
             "| freedom | setting | largest least margin | rows at it | drawable | goal-weighted least margin | "
             "rows the goal-weighted design misses | evaluations |",
             "|---|---|---|---|---|---|---|---|"]
    print("\n".join(lines), flush=True)
    for freedom, setting, changed, held in found:
        if changed is None:
            line = f"| {freedom} | {setting} | not run, no pin fits given (--rows-fits) | | | | | |"
        else:
            try:
                best, goal, _, evaluations = run_variant(changed, search, held, arguments.workers)
            except (synthesis.SynthesisError, measure.MeasurementError) as error:
                line = f"| {freedom} | {setting} | failed: {error} | | | | | |"
            else:
                line = (f"| {freedom} | {setting} | {100 * best.feasible.least_margin:+.1f} % | {worst_rows(best.feasible)} | "
                        f"{'yes' if not best.feasible.drawable else 'no: ' + best.feasible.drawable} | "
                        f"{100 * goal.goal.least_margin:+.1f} % | "
                        f"{', '.join(solver.missed_rows(goal.goal)) or 'none'} | {evaluations} |")
        lines.append(line)
        print(line, flush=True)
    Path(arguments.report).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.report).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
