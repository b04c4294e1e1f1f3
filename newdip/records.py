"""Rows that benches write."""

from pathlib import Path

import numpy as np


class RecordError(ValueError):
    """A record that is missing, short or garbled."""


def read_table(path, columns, rows=None):
    """Read a whitespace table of floats with a fixed column count."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    table = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise RecordError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise RecordError(f"{path}:{number}: {error}") from None
        if not all(np.isfinite(values)):
            raise RecordError(f"{path}:{number}: non-finite value")
        table.append(values)
    if rows is not None and len(table) != rows:
        raise RecordError(f"{path}: {len(table)} rows, expected {rows}")
    if not table:
        raise RecordError(f"{path}: no rows")
    return np.array(table)


def logic_bits(volts, vdd):
    """Logic values of node voltages, refusing any that sit between the rails."""
    volts = np.asarray(volts, dtype=float)
    low = volts < 0.1 * vdd
    high = volts > 0.9 * vdd
    if not np.all(low | high):
        raise RecordError(f"logic level between the rails: {volts[~(low | high)]}")
    return high.astype(int)


def code_value(bits):
    """Code of MSB-first bits."""
    value = 0
    for bit in bits:
        value = 2 * value + int(bit)
    return value
