import math
from pathlib import Path

import numpy as np

from . import MeasureError, figures


def read(path):
    """Read a table written by ngspice's wrdata with wr_singlescale and wr_vecnames.

    A name that appears twice holds the real and imaginary parts of a complex vector.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields under {len(names)} names")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value that is not finite")
        rows.append(values)
    data = np.array(rows)

    columns = {}
    index = 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            if name in columns:
                raise MeasureError(f"{path}: column {name} appears twice apart")
            columns[name] = data[:, index]
            index += 1
    return columns


def column(columns, name, path="table"):
    """Return one named vector, failing plainly where it is missing."""
    if name not in columns:
        raise MeasureError(f"{path}: no column {name} (has {', '.join(columns)})")
    return columns[name]


def tian_gain(voltage_path, current_path):
    """Frequency and loop gain from the voltage and current injections of one Tian probe."""
    voltage, current = read(voltage_path), read(current_path)
    f = np.real(column(voltage, "frequency", voltage_path))
    tv = -column(voltage, "v(x)", voltage_path) / column(voltage, "v(y)", voltage_path)

    # the deck injects 1 A into x, and i(vinj) flows from y through the probe to x
    into_load = -column(current, "i(vinj)", current_path)
    if len(into_load) != len(f):
        raise MeasureError(f"{current_path}: {len(into_load)} frequencies against {len(f)}")
    ti = -(into_load - 1.0) / into_load
    return f, figures.tian_loop_gain(tv, ti)
