from dataclasses import dataclass

import numpy as np

EDGE_DROP_DB = 3.0

# Exact zeros of ideal test circuits are floored at -300 dB, so the dB
# interpolation stays finite next to a perfect match or a transmission zero.
FLOOR_MAGNITUDE = 1e-15


class MeasurementError(ValueError):
    pass


@dataclass(frozen=True)
class Passband:
    peak_hz: float
    peak_db: float
    lower_hz: float
    upper_hz: float
    insertion_loss_db: float
    return_loss_db: float

    @property
    def centre_hz(self):
        return 0.5 * (self.lower_hz + self.upper_hz)

    @property
    def bandwidth_hz(self):
        return self.upper_hz - self.lower_hz


@dataclass(frozen=True)
class StateLimits:
    insertion_loss_max_db: float
    return_loss_min_db: float
    centre_error_max_pct: float


@dataclass(frozen=True)
class StateResult:
    passband: Passband
    target_hz: float

    @property
    def centre_offset_pct(self):
        return centre_offset_pct(self.passband.centre_hz, self.target_hz)

    @property
    def centre_error_pct(self):
        return abs(self.centre_offset_pct)


@dataclass(frozen=True)
class Summary:
    bands_working: int
    centre_error_worst_pct: float
    centre_error_worst_state: str
    return_loss_worst_db: float
    return_loss_worst_state: str


def _where(state):
    return f"state {state}: " if state is not None else ""


def _sweep(frequency, responses, state):
    where = _where(state)
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1:
        raise MeasurementError(f"{where}frequency must be a one-dimensional array")
    if frequency.size == 0:
        raise MeasurementError(f"{where}the sweep is empty")
    if not np.all(np.isfinite(frequency)):
        raise MeasurementError(f"{where}frequency holds NaN or infinite values (first at sample {_first_bad(frequency)})")
    steps = np.diff(frequency)
    if np.any(steps <= 0):
        sample = int(np.nonzero(steps <= 0)[0][0]) + 1
        raise MeasurementError(f"{where}frequency is not strictly increasing (at sample {sample})")

    checked = []
    for name, response in responses.items():
        response = np.asarray(response, dtype=complex)
        if response.shape != frequency.shape:
            raise MeasurementError(f"{where}{name} has {response.size} samples against {frequency.size} frequencies")
        if not np.all(np.isfinite(response)):
            raise MeasurementError(f"{where}{name} holds NaN or infinite values (first at sample {_first_bad(response)})")
        checked.append(response)
    return frequency, checked


def _first_bad(values):
    return int(np.nonzero(~np.isfinite(values))[0][0])


def magnitude_db(response):
    magnitude = np.maximum(np.abs(np.asarray(response, dtype=complex)), FLOOR_MAGNITUDE)
    return 20.0 * np.log10(magnitude)


def _crossing(frequency, level_db, inside, outside, target_db):
    share = (target_db - level_db[inside]) / (level_db[outside] - level_db[inside])
    return frequency[inside] + share * (frequency[outside] - frequency[inside])


def passband(frequency, s21, s11, state=None):
    frequency, (s21, s11) = _sweep(frequency, {"S21": s21, "S11": s11}, state)
    where = _where(state)
    s21_db = magnitude_db(s21)
    peak = int(np.argmax(s21_db))
    edge_db = s21_db[peak] - EDGE_DROP_DB

    below = np.nonzero(s21_db[:peak] <= edge_db)[0]
    if below.size == 0:
        raise MeasurementError(
            f"{where}|S21| does not fall 3 dB below its peak ({s21_db[peak]:.3f} dB at {frequency[peak] / 1e9:.4f} GHz) "
            f"before the start of the sweep, so there is no lower 3-dB edge")
    outer = int(below[-1])
    lower_hz = _crossing(frequency, s21_db, outer + 1, outer, edge_db)

    above = np.nonzero(s21_db[peak + 1:] <= edge_db)[0]
    if above.size == 0:
        raise MeasurementError(
            f"{where}|S21| does not fall 3 dB below its peak ({s21_db[peak]:.3f} dB at {frequency[peak] / 1e9:.4f} GHz) "
            f"before the end of the sweep, so there is no upper 3-dB edge")
    outer = peak + 1 + int(above[0])
    upper_hz = _crossing(frequency, s21_db, outer - 1, outer, edge_db)

    centre_hz = 0.5 * (lower_hz + upper_hz)
    return Passband(
        peak_hz=float(frequency[peak]),
        peak_db=float(s21_db[peak]),
        lower_hz=float(lower_hz),
        upper_hz=float(upper_hz),
        insertion_loss_db=-float(np.interp(centre_hz, frequency, s21_db)),
        return_loss_db=-float(np.interp(centre_hz, frequency, magnitude_db(s11))),
    )


def level_db(frequency, response, at_hz, state=None):
    frequency, (response,) = _sweep(frequency, {"the response": response}, state)
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise MeasurementError(
            f"{_where(state)}{at_hz / 1e9:.4f} GHz lies outside the sweep "
            f"({frequency[0] / 1e9:.4f} to {frequency[-1] / 1e9:.4f} GHz)")
    return float(np.interp(at_hz, frequency, magnitude_db(response)))


def _check_target(target_hz, state=None):
    if not (np.isfinite(target_hz) and target_hz > 0):
        raise MeasurementError(f"{_where(state)}the target centre frequency must be positive, not {target_hz}")


def centre_offset_pct(centre_hz, target_hz):
    _check_target(target_hz)
    return 100.0 * (centre_hz - target_hz) / target_hz


def measure_state(frequency, s21, s11, target_hz, state=None):
    _check_target(target_hz, state)
    return StateResult(passband(frequency, s21, s11, state), float(target_hz))


def works(result, limits):
    return (result.passband.insertion_loss_db <= limits.insertion_loss_max_db
            and result.passband.return_loss_db >= limits.return_loss_min_db
            and result.centre_error_pct <= limits.centre_error_max_pct)


def summarise(results, limits):
    if not results:
        raise MeasurementError("no state was measured")
    missing = [name for name in results if name not in limits]
    if missing:
        raise MeasurementError(f"state {missing[0]}: no limits were given")
    worst_centre = max(results, key=lambda name: results[name].centre_error_pct)
    worst_return = min(results, key=lambda name: results[name].passband.return_loss_db)
    return Summary(
        bands_working=sum(works(results[name], limits[name]) for name in results),
        centre_error_worst_pct=results[worst_centre].centre_error_pct,
        centre_error_worst_state=worst_centre,
        return_loss_worst_db=results[worst_return].passband.return_loss_db,
        return_loss_worst_state=worst_return,
    )
