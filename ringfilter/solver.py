"""Search of the ring's design space: bounded goal and feasibility solves from seeded starts."""

import math
import re
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares, minimize

from . import measure, synthesis
from .synthesis import SynthesisError, _need

# Added to a lost state's peak loss and centre offset, so that any state with a band scores better.
LOST_LOSS_DB = 10.0
LOST_OFFSET_PCT = 10.0
SCALE_MAX = 2.0
THETA_DEG = (2.0, 45.0)
CM_MAX_FF = 80.0
TAP_GAP = 0.05     # least P between the narrow and the wide taps
FOOTPRINT_UM = 10.0  # room between units and to the arm ends that counts as a whole limit of margin
ROW_FIGURE = re.compile(r"^sparam\.(insertion_loss|return_loss|centre_error)_(\w+?)_(db|pct)$")


# SPECIFICATION LIMITS

@dataclass(frozen=True)
class Limits:
    loss_db: float
    return_loss_db: float
    centre_pct: float
    difference_ghz: float

    @classmethod
    def load(cls, path, states):
        """The passband rows of the locked limits file: one bar each for loss, return loss and centre
        error over every state, and the bandwidth difference."""
        raw = synthesis.read_toml(path, "the limits")
        bars = {"insertion_loss": {}, "return_loss": {}, "centre_error": {}}
        names = {state.name for state in states}
        difference = None
        for index, row in enumerate(_need(raw, "spec", str(path), list)):
            figure = row.get("figure", "") if isinstance(row, dict) else ""
            match = ROW_FIGURE.match(figure)
            # the worst-of-states rows repeat the per-state bars
            if match and match[2] in names:
                key = "min" if match[1] == "return_loss" else "max"
                bars[match[1]][match[2]] = float(_need(row, key, f"{path}: spec[{index}] ({figure})"))
            elif figure == "sparam.bandwidth_difference_ghz":
                difference = float(_need(row, "min", f"{path}: spec[{index}] ({figure})"))
        for kind, found in bars.items():
            if set(found) != names:
                missing = sorted(names - set(found)) or sorted(set(found) - names)
                raise SynthesisError(f"{path}: no single {kind} row for every state (state {missing[0]})")
            if len(set(found.values())) != 1:
                raise SynthesisError(f"{path}: the {kind} rows differ between states, which the search does not model")
        if difference is None:
            raise SynthesisError(f"{path}: missing the row of figure 'sparam.bandwidth_difference_ghz'")
        return cls(bars["insertion_loss"].popitem()[1], bars["return_loss"].popitem()[1],
                   bars["centre_error"].popitem()[1], difference)


@dataclass(frozen=True)
class Search:
    starts: int
    seed: int
    spread: float
    feasibility_evaluations: int
    limits: Limits
    bandwidth: tuple = (0.08, 0.30)

    @classmethod
    def load(cls, targets):
        raw = synthesis.read_toml(targets.path, "the targets file")
        table = _need(raw, "search", str(targets.path), dict)
        values = {key: _need(table, key, "search") for key in ("starts", "seed", "spread", "feasibility_evaluations")}
        for key in ("starts", "seed", "feasibility_evaluations"):
            if not isinstance(values[key], int) or values[key] < (0 if key == "seed" else 1):
                raise SynthesisError(f"search: key '{key}' must be a whole number of at least {0 if key == 'seed' else 1}, "
                                     f"not {values[key]!r}")
        if not 0 <= values["spread"] < 1:
            raise SynthesisError(f"search: key 'spread' must lie in [0, 1), not {values['spread']!r}")
        limits = Limits.load(targets.path.parent / _need(table, "limits", "search", str), targets.states)
        bandwidth = _need(table, "fractional_bandwidth", "search", list)
        if (len(bandwidth) != 2 or any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in bandwidth)
                or not 0 < bandwidth[0] < bandwidth[1] < 1):
            raise SynthesisError(f"search: key 'fractional_bandwidth' must be [low, high] with 0 < low < high < 1, "
                                 f"not {bandwidth!r}")
        return cls(values["starts"], values["seed"], float(values["spread"]), values["feasibility_evaluations"],
                   limits, (float(bandwidth[0]), float(bandwidth[1])))


# DESIGN SPACE

class Space:
    """The solver's vector against the design: each value scaled to about one, with bounds in place of
    clips. P of the wide taps is carried as its share of the room between the narrow taps and the
    largest P at which the wide straps end inside the arm, so that every vector can be drawn there."""

    SCALES = {"zc2_ohm": 30.0, "theta_z1_deg": 20.0, "theta_z2_deg": 20.0, "cm_z1_ff": 30.0, "cm_z2_ff": 30.0}

    def __init__(self, targets, fixed=None):
        self.targets = targets
        self.fixed = dict(fixed or {})
        self.keys = [key for key in synthesis.design_keys(targets.groups) if key not in self.fixed]
        goals = targets.goals
        limits = {"zc2_ohm": (goals["zc2_min_ohm"], goals["zc2_max_ohm"]), "theta_z1_deg": THETA_DEG,
                  "theta_z2_deg": THETA_DEG, "cm_z1_ff": (goals["cm_min_ff"], CM_MAX_FF),
                  "cm_z2_ff": (goals["cm_min_ff"], CM_MAX_FF), "p_narrow": (0.05, goals["narrow_max_position"]),
                  "p_wide": (0.0, 1.0)}
        self.limits = {key: limits.get(key, (goals["scale_min"], SCALE_MAX)) for key in self.keys}
        for key, (low, high) in self.limits.items():
            if not low < high:
                raise SynthesisError(f"the bounds of {key} are empty ({low} to {high})")

    def scale(self, key):
        return self.SCALES.get(key, 1.0)

    @property
    def lower(self):
        return np.array([self.limits[key][0] / self.scale(key) for key in self.keys])

    @property
    def upper(self):
        return np.array([self.limits[key][1] / self.scale(key) for key in self.keys])

    def _wide_room(self, design):
        low = design["p_narrow"] + TAP_GAP
        return low, max(low, synthesis.wide_limit(self.targets, design))

    def design(self, vector):
        vector = np.clip(np.asarray(vector, dtype=float), self.lower, self.upper)
        design = dict(self.fixed)
        design |= {key: value * self.scale(key) for key, value in zip(self.keys, vector)}
        if "p_wide" in self.keys:
            low, high = self._wide_room(design)
            design["p_wide"] = low + design["p_wide"] * (high - low)
        return {key: design[key] for key in synthesis.design_keys(self.targets.groups)}

    def vector(self, design):
        values = dict(design)
        if "p_wide" in self.keys:
            low, high = self._wide_room(values)
            values["p_wide"] = (values["p_wide"] - low) / (high - low) if high > low else 1.0
        vector = np.array([values[key] / self.scale(key) for key in self.keys])
        return np.clip(vector, self.lower, self.upper)


# STATE FIGURES

@dataclass(frozen=True)
class Figures:
    """One state at one end of the box, or its S21 peak where it has no 3-dB band."""
    lost: bool
    offset_pct: float
    loss_db: float
    return_loss_db: float
    bandwidth_hz: float
    centre_hz: float


def state_figures(targets, design, state, corner, frequency):
    s = synthesis.ring_s_parameters(targets, design, state, corner, frequency)
    try:
        result = measure.measure_state(frequency, s[:, 1, 0], s[:, 0, 0], state.target_hz, state.name)
    except measure.MeasurementError:
        s21_db = measure.magnitude_db(s[:, 1, 0])
        peak = int(np.argmax(s21_db))
        offset = 100 * (frequency[peak] - state.target_hz) / state.target_hz
        return Figures(True, offset, -float(s21_db[peak]), -float(measure.magnitude_db(s[peak, 0, 0])), 0.0,
                       float(frequency[peak]))
    band = result.passband
    return Figures(False, result.centre_offset_pct, band.insertion_loss_db, band.return_loss_db, band.bandwidth_hz,
                   band.centre_hz)


def box_figures(targets, design, corners, frequency=None):
    frequency = synthesis.sweep_frequency(targets, targets.sweep[3]) if frequency is None else frequency
    return {(corner, state.name): state_figures(targets, design, state, corner, frequency)
            for corner in corners for state in targets.states}


# GOAL-WEIGHTED SOLVE

def goal_residuals(targets, figures, corners):
    """Weighted misses of the goals, with insertion loss as a soft term so that it is driven down. A
    state with no band is scored on its S21 peak, graded by distance from the target and by depth."""
    goals = targets.goals
    terms = []
    for corner in corners:
        for state in targets.states:
            result = figures[corner, state.name]
            if result.lost:
                terms.append(5 * (abs(result.offset_pct) + LOST_OFFSET_PCT))
                terms.append(3 * max(goals["return_loss_db"], goals["return_loss_db"] - result.return_loss_db))
                loss = result.loss_db + LOST_LOSS_DB
            else:
                terms.append(5 * max(0.0, abs(result.offset_pct) - goals["centre_window_pct"]))
                terms.append(3 * max(0.0, goals["return_loss_db"] - result.return_loss_db))
                loss = result.loss_db
            terms.append(goals["loss_weight"] * loss)
            terms.append(goals["loss_goal_weight"] * max(0.0, loss - goals["loss_goal_db"]))
    # Each state is aimed at the middle of its corner window.
    for state in targets.states:
        offsets = [figures[corner, state.name].offset_pct for corner in corners]
        terms.append(10 * (0.5 * (max(offsets) + min(offsets)) - state.aim_pct))
    narrow, wide = (figures["tt", name] for name in ("135narrow", "135wide"))
    narrow_share = 0.0 if narrow.lost else narrow.bandwidth_hz / narrow.centre_hz
    terms.append(100 * max(0.0, goals["narrow_min_fractional_bandwidth"] - narrow_share))
    difference = 0.0 if narrow.lost or wide.lost else (wide.bandwidth_hz - narrow.bandwidth_hz) / 1e9
    terms.append(goals["bandwidth_weight"] * max(0.0, goals["bandwidth_difference_ghz"] - difference))
    return np.array(terms)


def residuals(targets, design, corners):
    try:
        return goal_residuals(targets, box_figures(targets, design, corners), corners)
    except (ValueError, np.linalg.LinAlgError):
        # Only a singular ring lands here; it is scored worse than any lost state.
        return np.full((4 * len(corners) + 1) * len(targets.states) + 2, 1e3)


# MARGINS AGAINST THE SPECIFICATION

def margins(targets, limits, figures, corners, bandwidth=None):
    """{row: [margin at each end]} as a share of each row's limit; negative is a miss. A lost state
    carries its peak's figures past the worst a band could have. With bandwidth, each state's 3-dB
    fractional bandwidth is held inside that domain as well, as rows of the design's own."""
    rows = {}
    for state in targets.states:
        for corner in corners:
            result = figures[corner, state.name]
            offset = abs(result.offset_pct) + (LOST_OFFSET_PCT if result.lost else 0.0)
            loss = result.loss_db + (LOST_LOSS_DB if result.lost else 0.0)
            rows.setdefault(f"centre_error_{state.name}", []).append((limits.centre_pct - offset) / limits.centre_pct)
            rows.setdefault(f"insertion_loss_{state.name}", []).append((limits.loss_db - loss) / limits.loss_db)
            return_loss = result.return_loss_db - (limits.return_loss_db if result.lost else 0.0)
            rows.setdefault(f"return_loss_{state.name}", []).append((return_loss - limits.return_loss_db) / limits.return_loss_db)
    if bandwidth:
        low, high = bandwidth
        for state in targets.states:
            for corner in corners:
                result = figures[corner, state.name]
                share = 0.0 if result.lost else result.bandwidth_hz / result.centre_hz
                rows.setdefault(f"domain_{state.name}", []).append(min(share - low, high - share) / high)
    for corner in corners:
        narrow, wide = figures[corner, "135narrow"], figures[corner, "135wide"]
        difference = -limits.difference_ghz if narrow.lost or wide.lost else (wide.bandwidth_hz - narrow.bandwidth_hz) / 1e9
        rows.setdefault("bandwidth_difference", []).append((difference - limits.difference_ghz) / limits.difference_ghz)
    return rows


def margin_vector(targets, limits, design, corners, bandwidth=None):
    """Every row's margins at every end of the box, the banks' footprint room, so that the search keeps
    to designs that can be drawn, and with bandwidth the synthesis's domain of fractional bandwidth."""
    try:
        rows = margins(targets, limits, box_figures(targets, design, corners), corners, bandwidth)
        room = synthesis.footprint_clearance(targets, design) / FOOTPRINT_UM
    except (ValueError, np.linalg.LinAlgError):
        return None
    return np.concatenate([np.array(values) for values in rows.values()] + [[room]])


# FEASIBILITY SOLVE

def feasibility(targets, limits, space, vector, corners, budget, bandwidth=None):
    """The largest least margin over every row and end of the box: maximise t with every margin at
    least t, by SLSQP on the vector and t, with forward differences of the margins. The budget counts
    ring evaluations and the best point evaluated is kept, so the least margin never falls."""
    cache = {}

    def values_at(candidate):
        key = candidate.tobytes()
        if key not in cache:
            if len(cache) >= budget:
                raise _Spent
            values = margin_vector(targets, limits, space.design(candidate), corners, bandwidth)
            cache[key] = np.full(size, -10.0) if values is None else values
        return cache[key]

    def jacobian(candidate):
        base = values_at(candidate)
        columns = []
        for index in range(candidate.size):
            step = 1e-3 * max(1.0, abs(candidate[index]))
            if candidate[index] + step > space.upper[index]:
                step = -step
            moved = candidate.copy()
            moved[index] += step
            columns.append((values_at(moved) - base) / step)
        return np.column_stack(columns)

    start = np.clip(np.array(vector, dtype=float), space.lower, space.upper)
    first = margin_vector(targets, limits, space.design(start), corners, bandwidth)
    if first is None:
        return start, -math.inf, 1, 0
    size = first.size
    cache[start.tobytes()] = first
    status = 0
    try:
        result = minimize(lambda z: -z[-1], np.append(start, first.min()), jac=lambda z: np.append(np.zeros(z.size - 1), -1.0),
                          method="SLSQP", bounds=list(zip(space.lower, space.upper)) + [(-10.0, 10.0)],
                          constraints=[{"type": "ineq", "fun": lambda z: values_at(z[:-1]) - z[-1],
                                        "jac": lambda z: np.column_stack([jacobian(z[:-1]), -np.ones(size)])}],
                          options={"maxiter": budget, "ftol": 1e-6})
        status = int(result.status)
    except _Spent:
        status = 9
    best = max(cache, key=lambda key: cache[key].min())
    return np.frombuffer(best).copy(), float(cache[best].min()), len(cache), status


class _Spent(Exception):
    pass


# MULTISTART

@dataclass
class Solve:
    design: dict
    status: int
    least_margin: float
    rows: dict
    drawable: str


@dataclass
class Result:
    start: int
    goal: Solve
    goal_cost: float
    start_cost: float
    feasible: Solve
    evaluations: int


def start_vectors(space, start, search):
    """The given start first, then starts spread by up to search.spread either way, from a fixed seed."""
    rng = np.random.default_rng(search.seed)
    first = space.vector(start)
    vectors = [first]
    for _ in range(search.starts - 1):
        factor = 1 + search.spread * rng.uniform(-1, 1, first.size)
        vectors.append(np.clip(first * factor, space.lower, space.upper))
    return vectors


def judged(targets, search, design, status, corners, held):
    figures = box_figures(targets, design, corners)
    rows = {name: min(values) for name, values in margins(targets, search.limits, figures, corners, search.bandwidth).items()}
    rows["footprint"] = synthesis.footprint_clearance(targets, design, held) / FOOTPRINT_UM
    drawable = ""
    try:
        synthesis.check_design(design, targets.groups)
        synthesis.check_footprints(targets, design, held)
    except SynthesisError as error:
        drawable = str(error)
    return Solve(design, status, min(rows.values()), rows, drawable)


class Counted:
    """The goal residuals with every call counted, the Jacobian's included, and the best point kept;
    past the budget a call raises, so the budget is a count of ring evaluations."""

    def __init__(self, targets, space, corners, budget):
        self.targets, self.space, self.corners, self.budget = targets, space, corners, budget
        self.calls, self.best, self.best_cost = 0, None, math.inf

    def __call__(self, candidate):
        if self.calls >= self.budget:
            raise _Spent
        self.calls += 1
        values = residuals(self.targets, self.space.design(candidate), self.corners)
        cost = 0.5 * float(np.sum(values ** 2))
        if cost < self.best_cost:
            self.best, self.best_cost = np.array(candidate, dtype=float), cost
        return values


def goal_solve(targets, space, vector, corners, budget):
    """Least squares on the goal residuals within the bounds: the vector, its cost, the solver's status
    (9 where the budget ran out) and the evaluations used."""
    counted = Counted(targets, space, corners, budget)
    try:
        result = least_squares(counted, vector, bounds=(space.lower, space.upper), diff_step=1e-3, x_scale=1.0)
        status = int(result.status)
    except _Spent:
        status = 9
    return counted.best, counted.best_cost, status, counted.calls


def solve_start(targets, search, space, index, vector, corners, held=None):
    start_cost = 0.5 * float(np.sum(residuals(targets, space.design(vector), corners) ** 2))
    goal, cost, goal_status, calls = goal_solve(targets, space, vector, corners, targets.evaluations)
    found, _, used, status = feasibility(targets, search.limits, space, goal, corners, search.feasibility_evaluations,
                                         search.bandwidth)
    return Result(index, judged(targets, search, space.design(goal), goal_status, corners, held),
                  cost, start_cost, judged(targets, search, space.design(found), status, corners, held),
                  1 + calls + used)


def _solve_start(arguments):
    return solve_start(*arguments)


def pick(results):
    """The design to draw. A feasibility design that meets every row wins, the largest least margin
    first. Short of that the goal-weighted design with the least cost stands, because the least
    margin of an infeasible design is reached by pulling met rows down to it."""
    drawn = [result for result in results if not result.feasible.drawable and result.feasible.least_margin >= 0]
    if drawn:
        best = max(drawn, key=lambda result: (result.feasible.least_margin, -result.start))
        return best, best.feasible
    drawable = [result for result in results if not result.goal.drawable] or results
    best = min(drawable, key=lambda result: (result.goal_cost, result.start))
    return best, best.goal


def multistart(targets, search, corners, start=None, workers=1, space=None, held=None):
    """Every start solved, in a pool of workers. The results keep the order of the starts, so the
    pick does not depend on the number of workers."""
    space = space or Space(targets)
    vectors = start_vectors(space, start or targets.start, search)
    jobs = [(targets, search, space, index, vector, corners, held) for index, vector in enumerate(vectors)]
    if workers > 1 and len(jobs) > 1:
        with ProcessPoolExecutor(min(workers, len(jobs))) as pool:
            results = list(pool.map(_solve_start, jobs))
    else:
        results = [_solve_start(job) for job in jobs]
    return results


def missed_rows(solve):
    return [name for name, margin in solve.rows.items() if margin < 0]


def report_text(results, chosen, solve, targets):
    fits = f"pin fits of {targets.fits.path.name}" if targets.fits else "no pin fits"
    lines = [f"Search: {len(results)} starts, {fits}. Margins are shares of each row's limit, the least over every "
             "state and end of the box.", "",
             "| start | goal status | cost at start | cost | least margin | feasibility status | least margin | evaluations |",
             "|---|---|---|---|---|---|---|---|"]
    for result in results:
        lines.append(f"| {result.start} | {result.goal.status} | {result.start_cost:.4g} | {result.goal_cost:.4g} | "
                     f"{result.goal.least_margin:+.4f} | {result.feasible.status} | {result.feasible.least_margin:+.4f} | "
                     f"{result.evaluations} |")
    kind = "feasibility" if solve is chosen.feasible else "goal-weighted"
    missed = ", ".join(missed_rows(solve)) or "none"
    lines += ["", f"Drawn: the {kind} design of start {chosen.start}, least margin {solve.least_margin:+.4f}, "
                  f"rows missed in the model: {missed}.", ""]
    return "\n".join(lines)
