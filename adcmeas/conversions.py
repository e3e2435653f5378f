# ------------------------------------------------------------------------------
# conversions.py  Codes and inputs of converter bench records
# ------------------------------------------------------------------------------
"""Read the output pins and inputs that a converter bench writes with wrdata.

Conversion k is sampled at the k-th falling edge of sample and published at
the k-th rising edge of valid. Its ideal code is taken from the differential
input applied at the sampling instant.
"""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import BITS, LSB_V
from .records import RecordError, parse_rows

SAMPLE = "v(xadc.sample)"
VALID = "v(valid)"
INPUTS = ("v(inp_source)", "v(inn_source)")
DOUT = tuple(f"v(dout{bit})" for bit in range(BITS))
COMPARATOR_CLOCK = "v(xadc.comp_clk)"
TOP_PLATES = ("v(xadc.xcore.top_p)", "v(xadc.xcore.top_n)")
READ_DELAY_S = 20e-9
COMPARISONS = BITS

# A pin read between these fractions of the supply is undefined.
LOW_LEVEL = 0.2
HIGH_LEVEL = 0.8


@dataclass
class Conversions:
    sample_s: np.ndarray
    input_v: np.ndarray
    code: np.ndarray

    @property
    def ideal(self):
        return ideal_code(self.input_v)


def ideal_code(input_v):
    codes = 2 ** (BITS - 1) + np.floor(np.asarray(input_v, dtype=float) / LSB_V)
    return np.clip(codes, 0, 2 ** BITS - 1).astype(int)


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------
def read_waves(path, names):
    """Read a wrdata table written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = path.read_text().splitlines()
    if not lines:
        raise RecordError(f"{path}: empty record")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise RecordError(f"{path}: header does not start with time")
    missing = [name for name in names if name not in header]
    if missing:
        raise RecordError(f"{path}: no column {' '.join(missing)}")

    rows = parse_rows(path, lines[1:], len(header))
    if len(rows) < 2:
        raise RecordError(f"{path}: fewer than two time points")

    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        raise RecordError(f"{path}: time runs backwards")
    waves = {"time": table[:, 0]}
    for name in names:
        waves[name] = table[:, header.index(name)]
    return waves


def crossings(times, values, threshold, rising):
    """Times at which values cross threshold in one direction, interpolated."""
    above = values > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = times[index], times[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def level_at(waves, name, time):
    return float(np.interp(time, waves["time"], waves[name]))


def read_conversions(waves, supply, count):
    """The first `count` conversions of a record, with their applied inputs."""
    if not supply > 0:
        raise RecordError("supply must be positive")
    threshold = 0.5 * supply
    falls = crossings(waves["time"], waves[SAMPLE], threshold, rising=False)
    published = crossings(waves["time"], waves[VALID], threshold, rising=True)
    if published.size < count:
        raise RecordError(f"{published.size} conversions published, expected {count}")
    if falls.size < count:
        raise RecordError(f"{falls.size} sampling edges, expected {count}")
    falls, published = falls[:count], published[:count]
    if np.any(published <= falls):
        raise RecordError("a code is published before its sampling edge")

    codes = []
    for time in published + READ_DELAY_S:
        if time > waves["time"][-1]:
            raise RecordError("record ends before the last code can be read")
        code = 0
        for bit, name in enumerate(DOUT):
            level = level_at(waves, name, time) / supply
            if LOW_LEVEL < level < HIGH_LEVEL:
                raise RecordError(f"{name} undefined at {time:.4g} s ({level:.2f} of the supply)")
            code += int(level >= HIGH_LEVEL) << bit
        codes.append(code)

    inputs = np.array([level_at(waves, INPUTS[0], time) - level_at(waves, INPUTS[1], time)
                       for time in falls])
    return Conversions(falls, inputs, np.array(codes))


# ------------------------------------------------------------------------------
# Bench figures
# ------------------------------------------------------------------------------
def top_plate_differences(waves, supply, count):
    """Differential top-plate voltage as each of the first `count` comparisons starts."""
    clock = crossings(waves["time"], waves[COMPARATOR_CLOCK], 0.5 * supply, rising=True)
    if clock.size < count:
        raise RecordError(f"{clock.size} comparisons, expected at least {count}")
    return np.array([level_at(waves, TOP_PLATES[0], time) - level_at(waves, TOP_PLATES[1], time)
                     for time in clock[:count]])


def residual_error(input_v, code, residual_v):
    """Error of the residual before each LSB decision against an ideal array, in LSB.

    After bits 7 to 1 are decided, plate pair k has moved the differential
    top-plate voltage by -/+2^k LSB for a 1/0 of bit k + 1, so an ideal
    array leaves the input less those steps. Gain, weight and sampling errors
    show here below one LSB, where the code shows nothing.
    """
    code = np.asarray(code, dtype=int)
    ideal = np.asarray(input_v, dtype=float) / LSB_V
    for plate in range(BITS - 1):
        bit = (code >> (plate + 1)) & 1
        ideal = ideal - (2 * bit - 1) * 2 ** plate
    return np.asarray(residual_v, dtype=float) / LSB_V - ideal


def residuals(conversions, waves, supply):
    """Differential top-plate voltage as each conversion's LSB comparison starts."""
    count = conversions.code.size
    return top_plate_differences(waves, supply, COMPARISONS * count)[COMPARISONS - 1::COMPARISONS]


def residual_errors(conversions, waves, supply):
    return residual_error(conversions.input_v, conversions.code, residuals(conversions, waves, supply))


def levels_figures(conversions, waves, supply):
    errors = np.abs(conversions.code - conversions.ideal)
    worst = np.abs(residual_errors(conversions, waves, supply)).max()
    return {"max_error_lsb": int(errors.max()), "residual_error_lsb": float(worst)}


def overrange_figures(conversions, waves, supply):
    """Full-scale-plus inputs, then two conversions of one in-range level."""
    high, low, after, settled = conversions.code[:4]
    ideal = conversions.ideal
    if ideal[0] != 2 ** BITS - 1 or ideal[1] != 0:
        raise RecordError("the first two inputs are not beyond full scale")
    errors = (abs(high - ideal[0]), abs(low - ideal[1]), abs(after - settled))
    return {
        "overrange_high_code": int(high),
        "overrange_low_code": int(low),
        "recovery_code": int(after),
        "overrange_error_lsb": int(max(errors)),
    }


def wake_figures(conversions, waves, supply):
    """First conversion after wake against the fourth, in codes and in LSB.

    The sub-LSB figure is the differential top-plate voltage at the first
    comparison of each conversion, read as the comparator clock rises.
    """
    first, settled = conversions.code[0], conversions.code[3]
    top = top_plate_differences(waves, supply, 3 * COMPARISONS + 1)[[0, 3 * COMPARISONS]]
    return {
        "first_code": int(first),
        "settled_code": int(settled),
        "first_code_error_lsb": int(abs(first - settled)),
        "first_sample_error_lsb": abs(top[0] - top[1]) / LSB_V,
    }


BENCHES = {
    # name: (record, conversions, extra columns, figures)
    "levels":    ("levels_waves.txt",    12, (COMPARATOR_CLOCK,) + TOP_PLATES, levels_figures),
    "overrange": ("overrange_waves.txt",  4, (),                             overrange_figures),
    "wake":      ("wake_waves.txt",       4, (COMPARATOR_CLOCK,) + TOP_PLATES, wake_figures),
}


def measure(bench, folder, supply):
    record, count, extra, figures = BENCHES[bench]
    waves = read_waves(Path(folder) / record, (SAMPLE, VALID) + INPUTS + DOUT + extra)
    conversions = read_conversions(waves, supply, count)
    return figures(conversions, waves, supply), conversions


def bench_supply(supply):
    """The logic high level: as given, or the corner's supply from signoff."""
    if supply is not None:
        return supply
    if "SIGNOFF_VDD" not in os.environ:
        raise RecordError("no supply given and SIGNOFF_VDD is not set")
    return float(os.environ["SIGNOFF_VDD"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--supply", type=float, default=None,
                        help="logic high level in V (default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)

    try:
        figures, conversions = measure(args.bench, args.folder, bench_supply(args.supply))
    except (RecordError, ValueError) as error:
        print(f"{args.bench} record: {error}", file=sys.stderr)
        return 1

    for time, volts, code, ideal in zip(conversions.sample_s, conversions.input_v,
                                        conversions.code, conversions.ideal):
        print(f"conversion at {time * 1e6:8.4f} us: input {volts:+.5f} V, code {code:3d}, ideal {ideal:3d}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
