# ------------------------------------------------------------------------------
# linearity.py  Code-density DNL and INL
# ------------------------------------------------------------------------------
"""DNL and INL from the histogram of a ramp or of a sine."""

from dataclasses import dataclass

import numpy as np

from .records import RecordError, check_codes


@dataclass
class Linearity:
    dnl: np.ndarray
    inl: np.ndarray

    @property
    def worst_dnl(self):
        return float(np.max(np.abs(self.dnl)))

    @property
    def worst_inl(self):
        return float(np.max(np.abs(self.inl)))

    @property
    def missing_codes(self):
        """Inner codes that never occurred, which read a DNL of -1."""
        return [int(index) + 1 for index in np.flatnonzero(self.dnl <= -1.0)]


def code_density(codes, bits=8, stimulus="ramp", minimum_hits=4):
    """DNL and INL of the inner codes 1 to 2**bits - 2, in LSB.

    Transition levels are estimated from the cumulative histogram, linearly
    for a ramp and through the inverse arcsine distribution for a sine. The
    end codes collect the overrange and are left out. INL is the running sum
    of DNL with its end-point line removed.

    The record must reach both end codes and hold at least minimum_hits
    samples for each inner code on average. Such a record is expected to hit
    every code, so a code with no hits is a missing code and reads a DNL of
    -1, as in the code-density method of the standards for converter testing.
    """
    codes = check_codes(codes, bits)
    levels = 2 ** bits
    hits = np.bincount(codes, minlength=levels).astype(float)
    inner = hits[1:-1]
    if inner.mean() < minimum_hits:
        raise RecordError(f"{inner.mean():.1f} hits a code on average, at least {minimum_hits} needed")
    if hits[0] < 1 or hits[-1] < 1:
        raise RecordError("the record does not reach both end codes, so it does not span full scale")

    below = np.cumsum(hits)[:-1] / hits.sum()
    if stimulus == "ramp":
        transitions = below
    elif stimulus == "sine":
        transitions = -np.cos(np.pi * below)
    else:
        raise RecordError(f"unknown stimulus {stimulus!r}")

    widths = np.diff(transitions)
    dnl = widths / widths.mean() - 1.0
    dnl[inner == 0] = -1.0
    integral = np.concatenate([[0.0], np.cumsum(dnl)])
    inl = integral[1:] - np.linspace(0.0, integral[-1], integral.size)[1:]
    return Linearity(dnl=dnl, inl=inl)
