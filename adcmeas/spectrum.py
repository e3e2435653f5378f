# ------------------------------------------------------------------------------
# spectrum.py  Coherent FFT figures of a code record
# ------------------------------------------------------------------------------
"""SNDR, SFDR and ENOB of a coherently sampled sine."""

from dataclasses import dataclass

import numpy as np

from .records import RecordError


@dataclass
class Spectrum:
    sndr_db: float
    sfdr_db: float
    enob: float
    signal_bin: int


def analyse(codes, signal_bin=None):
    """Figures of a record holding a whole number of input periods.

    No window is applied, so the record must be coherent: the signal sits in
    one bin. DC is excluded; every other bin but the signal's is noise and
    distortion.
    """
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 8:
        raise RecordError("a spectrum needs at least 8 samples")
    if not np.all(np.isfinite(codes)):
        raise RecordError("record holds a value that is not finite")

    count = codes.size
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[0] = 0.0
    if count % 2 == 0:
        power[-1] /= 2
    if signal_bin is None:
        signal_bin = int(np.argmax(power))
    if not 0 < signal_bin < power.size:
        raise RecordError(f"signal bin {signal_bin} outside the spectrum")

    signal = power[signal_bin]
    rest = np.delete(power, signal_bin)
    noise = rest.sum()
    if signal <= 0:
        raise RecordError("record holds no signal")
    if noise <= 0:
        raise RecordError("record holds no noise, so SNDR is unbounded")

    sndr = 10 * np.log10(signal / noise)
    sfdr = 10 * np.log10(signal / rest.max())
    return Spectrum(sndr_db=float(sndr), sfdr_db=float(sfdr),
                    enob=float((sndr - 1.76) / 6.02), signal_bin=signal_bin)
