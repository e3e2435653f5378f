# ------------------------------------------------------------------------------
# sinefit.py  Three-parameter sine fit at a known frequency
# ------------------------------------------------------------------------------
"""Least-squares fit of a + b sin(wt) + c cos(wt) (IEEE 1057, three parameters)."""

from dataclasses import dataclass

import numpy as np

from .records import RecordError


@dataclass
class SineFit:
    amplitude: float
    phase: float
    offset: float
    fitted: np.ndarray
    residual: np.ndarray

    @property
    def worst_residual(self):
        return float(np.max(np.abs(self.residual)))


def fit_sine(times, values, frequency):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.ndim != 1:
        raise RecordError("times and values must be vectors of one length")
    if times.size < 4:
        raise RecordError(f"{times.size} points cannot fit three parameters")
    if frequency <= 0:
        raise RecordError("frequency must be positive")

    omega = 2 * np.pi * frequency
    design = np.column_stack([np.sin(omega * times), np.cos(omega * times), np.ones_like(times)])
    if np.linalg.matrix_rank(design) < 3:
        raise RecordError("sampling instants do not resolve the sine")
    (b, c, a), *_ = np.linalg.lstsq(design, values, rcond=None)

    fitted = design @ np.array([b, c, a])
    return SineFit(amplitude=float(np.hypot(b, c)), phase=float(np.arctan2(c, b)),
                   offset=float(a), fitted=fitted, residual=values - fitted)


def applied_error(codes, applied, lsb, gain_budget, offset_budget, bits=8):
    """Worst code error against the applied input, with gain and offset bounded.

    Gain (a fraction) and offset (LSB) are fitted by least squares and then
    clipped to their budgets, so a stuck, inverted or shrunken output shows
    in full while the budgeted static errors are allowed.
    """
    codes = np.asarray(codes, dtype=float)
    applied = np.asarray(applied, dtype=float)
    if codes.shape != applied.shape or codes.size < 2:
        raise RecordError("codes and applied input must be vectors of one length")

    ideal = 2 ** (bits - 1) + applied / lsb - 0.5
    centred = ideal - 2 ** (bits - 1)
    design = np.column_stack([centred, np.ones_like(centred)])
    (slope, intercept), *_ = np.linalg.lstsq(design, codes - ideal, rcond=None)
    slope = float(np.clip(slope, -gain_budget, gain_budget))
    intercept = float(np.clip(intercept, -offset_budget, offset_budget))
    error = codes - ideal - slope * centred - intercept
    return float(np.max(np.abs(error)))
