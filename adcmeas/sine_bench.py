# ------------------------------------------------------------------------------
# sine_bench.py  Figures of the converter's sine record
# ------------------------------------------------------------------------------
"""Decode a sine run into sine_codes.txt and print its figures."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import LSB_V
from .conversions import DOUT, INPUTS, SAMPLE, VALID, bench_supply, read_conversions, read_waves
from .records import RecordError, check_codes, read_table
from .sinefit import applied_error, fit_sine

COLUMNS = ("sample_s", "input_v", "code")
CONVERSIONS = 16

# Static budgets at +/-1.10 V (117 LSB from mid-scale)
GAIN_BUDGET = 0.4 / 117
OFFSET_BUDGET_LSB = 0.3
LONGEST_DELAY_S = 50e-9


def measure(record, frequency):
    table = read_table(record, COLUMNS, rows=CONVERSIONS)
    times = table["sample_s"]
    codes = check_codes(table["code"])
    if np.any(np.diff(times) <= 0):
        raise RecordError(f"{record}: sampling instants are not increasing")

    fitted = fit_sine(times, codes, frequency)

    # The source itself is exact, so its fit gives the applied sine. The
    # track-and-hold delay through the source and switch resistance is the
    # only free parameter against it.
    source = fit_sine(times, table["input_v"], frequency)
    if source.worst_residual > 1e-4:
        raise RecordError(f"{record}: input column is not a sine at {frequency:g} Hz")
    omega = 2 * np.pi * frequency
    errors = []
    delays = np.arange(0.0, LONGEST_DELAY_S, 0.02e-9)
    for delay in delays:
        applied = source.amplitude * np.sin(omega * (times - delay) + source.phase) + source.offset
        errors.append(applied_error(codes, applied, LSB_V, GAIN_BUDGET, OFFSET_BUDGET_LSB))
    best = int(np.argmin(errors))

    return {
        "fit_error_lsb": fitted.worst_residual,
        "fit_amplitude_lsb": fitted.amplitude,
        "applied_error_lsb": errors[best],
        "track_delay_ns": delays[best] * 1e9,
    }, codes


def write_codes(folder, supply):
    """Decode sine_waves.txt into the table that measure() reads."""
    waves = read_waves(Path(folder) / "sine_waves.txt", (SAMPLE, VALID) + INPUTS + DOUT)
    conversions = read_conversions(waves, supply, CONVERSIONS)
    rows = [" ".join(COLUMNS)]
    rows += [f"{time:.9e} {volts:.7f} {code}" for time, volts, code
             in zip(conversions.sample_s, conversions.input_v, conversions.code)]
    record = Path(folder) / "sine_codes.txt"
    record.write_text("\n".join(rows) + "\n")
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--frequency", type=float, required=True)
    parser.add_argument("--codes", action="store_true", help="also list the codes")
    parser.add_argument("--supply", type=float, default=None,
                        help="logic high level in V (default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)

    try:
        record = write_codes(args.folder, bench_supply(args.supply))
        figures, codes = measure(record, args.frequency)
    except RecordError as error:
        print(f"sine record: {error}", file=sys.stderr)
        return 1

    if args.codes:
        print("codes: " + " ".join(str(code) for code in codes))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
