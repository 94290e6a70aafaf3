from dataclasses import dataclass

import numpy as np

from ringfilter.measure import MeasurementError, _sweep, _where, centre_offset_pct, level_db, magnitude_db

RETURN_LOSS_BAND_HZ = (110e9, 180e9)
OFF_LOSS_BAND_HZ = (130e9, 160e9)
FAR_OFFSET_HZ = 20e9
NEAR_OFFSET_HZ = 10e9

# Ring centres are matched to these offsets within 1 MHz, so targets written
# as 135 or 135.0 in either file pair up the same way.
OFFSET_TOLERANCE_HZ = 1e6


class NotchLostError(MeasurementError):
    pass


@dataclass(frozen=True)
class Notch:
    centre_hz: float
    depth_db: float


@dataclass(frozen=True)
class NotchResult:
    notch: Notch
    target_hz: float
    rejection_db: float
    losses_db: dict         # ring centre in Hz against -20 log10 |S21| there
    return_loss_db: float

    @property
    def offset_pct(self):
        return centre_offset_pct(self.notch.centre_hz, self.target_hz)

    @property
    def error_pct(self):
        return abs(self.offset_pct)

    def _worst_at(self, offset_hz):
        losses = [loss for centre, loss in self.losses_db.items()
                  if abs(abs(centre - self.target_hz) - offset_hz) <= OFFSET_TOLERANCE_HZ]
        return max(losses) if losses else None

    @property
    def far_loss_db(self):
        return self._worst_at(FAR_OFFSET_HZ)

    @property
    def near_loss_db(self):
        return self._worst_at(NEAR_OFFSET_HZ)


# SWEEP WINDOWS

def require_band(frequency, band_hz, state=None):
    start, stop = band_hz
    if frequency[0] > start or frequency[-1] < stop:
        raise MeasurementError(
            f"{_where(state)}the sweep runs from {frequency[0] / 1e9:.4f} to {frequency[-1] / 1e9:.4f} GHz "
            f"and does not cover {start / 1e9:g} to {stop / 1e9:g} GHz")


def _levels_within(frequency, level, band_hz):
    """Levels at every sample inside the band and at both band ends, these interpolated in dB."""
    start, stop = band_hz
    inside = (frequency >= start) & (frequency <= stop)
    ends = np.interp([start, stop], frequency, level)
    return np.concatenate([level[inside], ends])


def worst_return_loss_db(frequency, s11, s22, band_hz=RETURN_LOSS_BAND_HZ, state=None):
    frequency, (s11, s22) = _sweep(frequency, {"S11": s11, "S22": s22}, state)
    require_band(frequency, band_hz, state)
    return -float(max(_levels_within(frequency, magnitude_db(s11), band_hz).max(),
                      _levels_within(frequency, magnitude_db(s22), band_hz).max()))


def worst_loss_db(frequency, s21, band_hz=OFF_LOSS_BAND_HZ, state=None):
    frequency, (s21,) = _sweep(frequency, {"S21": s21}, state)
    require_band(frequency, band_hz, state)
    return -float(_levels_within(frequency, magnitude_db(s21), band_hz).min())


# NOTCH

def notch(frequency, s21, state=None):
    """The least |S21| of the sweep, refined by the parabola in dB through it and its two neighbours."""
    frequency, (s21,) = _sweep(frequency, {"S21": s21}, state)
    level = magnitude_db(s21)
    least = int(np.argmin(level))
    if least == 0 or least == frequency.size - 1:
        raise NotchLostError(
            f"{_where(state)}the least |S21| ({level[least]:.3f} dB) lies on the "
            f"{'first' if least == 0 else 'last'} point of the sweep ({frequency[least] / 1e9:.4f} GHz), "
            f"so there is no notch inside it")

    # Fit about the middle point in GHz, because a quadratic in raw hertz loses
    # most of its digits to the 1e22 scale of the square term.
    offset = (frequency[least - 1:least + 2] - frequency[least]) / 1e9
    curve, slope, value = np.polyfit(offset, level[least - 1:least + 2], 2)
    if curve <= 0:
        return Notch(float(frequency[least]), -float(level[least]))
    vertex = -slope / (2 * curve)
    return Notch(float(frequency[least] + vertex * 1e9), -float(value - slope ** 2 / (4 * curve)))


def measure_notch(frequency, s21, s11, s22, target_hz, ring_centres_hz, state=None):
    found = notch(frequency, s21, state)
    return NotchResult(
        notch=found,
        target_hz=float(target_hz),
        rejection_db=-level_db(frequency, s21, target_hz, state),
        losses_db={float(centre): -level_db(frequency, s21, centre, state) for centre in ring_centres_hz},
        return_loss_db=worst_return_loss_db(frequency, s11, s22, state=state),
    )
