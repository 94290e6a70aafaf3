import copy
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import least_squares

from ringfilter import solver, synthesis

ROOT = Path(__file__).resolve().parents[1]
TARGETS = ROOT / "design" / "targets.toml"


@pytest.fixture(scope="module")
def targets():
    return synthesis.load_targets(TARGETS)


# LIMITS AND SEARCH TABLE

def test_limits_are_the_passband_rows(targets):
    limits = solver.Limits.load(ROOT / "signoff" / "ring_filter.limits.toml", targets.states)
    assert (limits.loss_db, limits.return_loss_db, limits.centre_pct, limits.difference_ghz) == (9, 10, 4, 2)


def test_limits_without_a_state_row_fail(tmp_path, targets):
    text = (ROOT / "signoff" / "ring_filter.limits.toml").read_text()
    path = tmp_path / "limits.toml"
    path.write_text(text.replace('figure = "sparam.centre_error_145_pct"', 'figure = "sparam.centre_error_150_pct"'))
    with pytest.raises(synthesis.SynthesisError, match="centre_error row for every state"):
        solver.Limits.load(path, targets.states)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("starts = 8\n", ""), "missing key 'starts'"),
    (lambda text: text.replace("starts = 8\n", "starts = 0\n"), "'starts' must be a whole number"),
    (lambda text: text.replace("spread = 0.3\n", "spread = 1.5\n"), "'spread' must lie"),
    (lambda text: text.replace('limits = "../signoff/ring_filter.limits.toml"', 'limits = "nowhere.toml"'),
     "cannot read the limits"),
])
def test_bad_search_table_fails(tmp_path, edit, message):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "design").mkdir()
    path = tmp_path / "design" / "targets.toml"
    for name in ("unit_figures.toml", "tap_fits.toml"):
        (tmp_path / "design" / name).write_text((ROOT / "design" / name).read_text())
    (tmp_path / "signoff" / "ring_filter.limits.toml").write_text((ROOT / "signoff" / "ring_filter.limits.toml").read_text())
    path.write_text(edit(TARGETS.read_text()))
    with pytest.raises(synthesis.SynthesisError, match=message):
        solver.Search.load(synthesis.load_targets(path))


# BOUNDS

def test_every_vector_maps_inside_the_bounds(targets):
    space = solver.Space(targets)
    rng = np.random.default_rng(3)
    for _ in range(50):
        design = space.design(rng.uniform(-5, 10, len(space.keys)))
        for key, (low, high) in space.limits.items():
            if key != "p_wide":
                assert low - 1e-12 <= design[key] <= high + 1e-12, key
        assert design["p_wide"] >= design["p_narrow"] + solver.TAP_GAP - 1e-12
        assert design["p_wide"] <= max(design["p_narrow"] + solver.TAP_GAP, synthesis.wide_limit(targets, design)) + 1e-12


def test_starts_are_seeded_and_inside_the_bounds(targets):
    space = solver.Space(targets)
    search = solver.Search(6, 15, 0.3, 10, None, (0.08, 0.3))
    first, second = (solver.start_vectors(space, targets.start, search) for _ in range(2))
    assert all(np.array_equal(one, two) for one, two in zip(first, second))
    assert np.allclose(space.design(first[0])["zc2_ohm"], targets.start["zc2_ohm"])
    for vector in first:
        assert np.all(vector >= space.lower) and np.all(vector <= space.upper)
    assert len({vector.tobytes() for vector in first}) == 6


def test_design_round_trips_through_the_vector(targets):
    space = solver.Space(targets)
    design = space.design(space.vector(targets.start))
    for key, value in targets.start.items():
        assert design[key] == pytest.approx(value, rel=1e-9), key


# GRADED PENALTY

def _figures(targets, lost=None, offset=0.0, loss=20.0):
    """Every state at the middle of its window with 6 dB of loss, and one state lost with its peak
    offset and depth, on the tt corner alone."""
    figures = {}
    for state in targets.states:
        bandwidth = 30e9 if state.name == "135wide" else 26e9
        figures["tt", state.name] = solver.Figures(False, 0.0, 6.0, 15.0, bandwidth, state.target_hz)
    if lost:
        target = next(state.target_hz for state in targets.states if state.name == lost)
        figures["tt", lost] = solver.Figures(True, offset, loss, 2.0, 0.0, target * (1 + offset / 100))
    return figures


def _cost(targets, figures):
    return 0.5 * float(np.sum(solver.goal_residuals(targets, figures, ["tt"]) ** 2))


def test_lost_state_penalty_is_finite_and_ordered(targets):
    working = _cost(targets, _figures(targets))
    near = _cost(targets, _figures(targets, "145", offset=2.0, loss=12.0))
    far = _cost(targets, _figures(targets, "145", offset=8.0, loss=12.0))
    deep = _cost(targets, _figures(targets, "145", offset=2.0, loss=30.0))
    assert all(math.isfinite(value) for value in (working, near, far, deep))
    assert working < near < far
    assert near < deep


def test_lost_state_margins_are_worse_than_a_band_at_the_same_peak(targets):
    limits = solver.Limits(9.0, 10.0, 4.0, 2.0)
    banded = _figures(targets)
    banded["tt", "145"] = solver.Figures(False, 2.0, 12.0, 2.0, 20e9, 145e9 * 1.02)
    lost = _figures(targets, "145", offset=2.0, loss=12.0)
    for row in ("centre_error_145", "insertion_loss_145", "return_loss_145"):
        assert solver.margins(targets, limits, lost, ["tt"])[row][0] < solver.margins(targets, limits, banded, ["tt"])[row][0]
    assert all(math.isfinite(value) for values in solver.margins(targets, limits, lost, ["tt"]).values() for value in values)


# FEASIBILITY SOLVE

class LineSpace:
    """Two free values in [0, 1], standing in for a ring's vector."""
    lower = np.zeros(2)
    upper = np.ones(2)

    def design(self, vector):
        return np.clip(vector, 0, 1)


def test_feasibility_finds_the_largest_least_margin(monkeypatch):
    # margins x - 0.2, 0.8 - x, y - 0.1 and 0.9 - y: the least is 0.3 at x = 0.5, whatever y in [0.4, 0.6]
    monkeypatch.setattr(solver, "margin_vector",
                        lambda targets, limits, design, corners, bandwidth=None: np.array([design[0] - 0.2, 0.8 - design[0],
                                                                           design[1] - 0.1, 0.9 - design[1]]))
    vector, margin, used, _ = solver.feasibility(None, None, LineSpace(), np.array([0.95, 0.2]), ["tt"], 200)
    assert margin == pytest.approx(0.3, abs=1e-4)
    assert vector[0] == pytest.approx(0.5, abs=1e-3)
    assert used <= 200


def test_feasibility_keeps_to_its_budget_and_never_loses_margin(monkeypatch):
    monkeypatch.setattr(solver, "margin_vector",
                        lambda targets, limits, design, corners, bandwidth=None: np.array([design[0] - 0.2, 0.8 - design[0],
                                                                           design[1] - 0.1, 0.9 - design[1]]))
    start = np.array([0.95, 0.2])
    _, margin, used, status = solver.feasibility(None, None, LineSpace(), start, ["tt"], 4)
    assert used <= 4 and status == 9
    assert margin >= -0.15 - 1e-12


# PERTURBED START

def test_line_lengths_ten_percent_off_return_to_their_solve(targets):
    fixed = {key: value for key, value in targets.start.items() if key not in ("theta_z1_deg", "theta_z2_deg")}
    space = solver.Space(targets, fixed=fixed)
    corners = list(targets.corners)

    def solved(vector):
        return least_squares(lambda candidate: solver.residuals(targets, space.design(candidate), corners), vector,
                             bounds=(space.lower, space.upper), diff_step=1e-3, max_nfev=60, x_scale=1.0)

    landed = solved(space.vector(targets.start))
    found = solved(space.vector(targets.start) * np.array([1.1, 0.9]))
    assert found.x == pytest.approx(landed.x, rel=0.002)
    assert found.cost == pytest.approx(landed.cost, rel=1e-3)


# Listed miss: from this start the goal solve loses 155 and 135 narrow at 22 of the 36 state and box
# ends, comes back to a band in every state, and stops in another basin (theta_z1 at its 2-degree
# bound, cost 1976 against 480). The seeded starts of the search all came back; this one does not.
@pytest.mark.xfail(strict=True, reason="lands in another basin, see signoff/pending")
def test_a_start_ten_percent_off_returns_to_the_landed_solve(targets):
    """The landed start is the solve of the design; every value 10 % off either way must come back to
    its centres and loss at tt."""
    space = solver.Space(targets)
    corners = list(targets.corners)

    def solved(vector):
        found, cost, _, _ = solver.goal_solve(targets, space, vector, corners, targets.evaluations)
        return cost, space.design(found)

    landed_cost, landed = solved(space.vector(targets.start))
    off = space.vector(targets.start) * np.where(np.arange(len(space.keys)) % 2, 0.9, 1.1)
    found_cost, found = solved(np.clip(off, space.lower, space.upper))
    assert found_cost == pytest.approx(landed_cost, rel=0.01)
    for state in targets.states:
        one = synthesis.solve_state(targets, landed, state, "tt").passband
        two = synthesis.solve_state(targets, found, state, "tt").passband
        assert two.centre_hz == pytest.approx(one.centre_hz, rel=0.002), state.name
        assert two.insertion_loss_db == pytest.approx(one.insertion_loss_db, abs=0.05), state.name


def test_the_pick_does_not_follow_the_number_of_workers(targets):
    small = copy.deepcopy(targets)
    small.evaluations = 3
    search = solver.Search(2, 15, 0.3, 3, solver.Search.load(targets).limits, (0.08, 0.3))
    corners = ["tt"]
    one = solver.pick(solver.multistart(small, search, corners, workers=1))
    two = solver.pick(solver.multistart(small, search, corners, workers=2))
    assert one[0].start == two[0].start
    assert one[1].design == pytest.approx(two[1].design)


def test_an_infeasible_search_draws_the_goal_design(targets):
    rows = {"centre_error_155": -0.1}
    goal = solver.Solve({"x": 1.0}, 3, -0.2, rows, "")
    feasible = solver.Solve({"x": 2.0}, 0, -0.1, rows, "")
    results = [solver.Result(0, goal, 10.0, 20.0, feasible, 5)]
    assert solver.pick(results)[1] is goal
    met = solver.Solve({"x": 3.0}, 0, 0.05, {"centre_error_155": 0.05}, "")
    results.append(solver.Result(1, goal, 12.0, 20.0, met, 5))
    assert solver.pick(results)[1] is met
