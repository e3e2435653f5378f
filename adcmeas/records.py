# ------------------------------------------------------------------------------
# records.py  Readers for the records a bench writes
# ------------------------------------------------------------------------------
"""Strict readers: a short, garbled or out-of-range record raises RecordError."""

import math
from pathlib import Path

import numpy as np


class RecordError(ValueError):
    """A record that cannot be measured."""


def parse_rows(path, lines, width):
    """Rows of exactly `width` finite numbers, counted from line 2 of the file."""
    rows = []
    for number, line in enumerate(lines, start=2):
        fields = line.split()
        if len(fields) != width:
            raise RecordError(f"{path}:{number}: {len(fields)} fields, expected {width}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}:{number}: value is not finite")
        rows.append(values)
    return rows


def read_table(path, columns, rows=None):
    """Read a whitespace table with a header naming exactly `columns`."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != list(columns):
        raise RecordError(f"{path}: header is not {' '.join(columns)}")

    data = parse_rows(path, lines[1:], len(columns))
    if rows is not None and len(data) != rows:
        raise RecordError(f"{path}: {len(data)} rows, expected {rows}")
    if not data:
        raise RecordError(f"{path}: no rows")
    table = np.array(data)
    return {name: table[:, index] for index, name in enumerate(columns)}


def check_codes(codes, bits=8):
    """Return codes as integers, refusing fractions and values out of range."""
    codes = np.asarray(codes, dtype=float)
    if codes.size == 0:
        raise RecordError("no codes")
    if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
        raise RecordError("codes must be whole numbers")
    if codes.min() < 0 or codes.max() > 2 ** bits - 1:
        raise RecordError(f"codes must lie within 0 to {2 ** bits - 1}")
    return codes.astype(int)
