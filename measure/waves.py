import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path, min_rows=10):
    """Header (lower case) and rows of a file that ngspice's wrdata wrote with wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty waveform file")
    header = [name.lower() for name in lines[0]]
    try:
        rows = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed value ({error})") from None
    if rows.ndim != 2 or rows.shape[0] < min_rows or rows.shape[1] != len(header):
        raise MeasureError(f"{path}: expected at least {min_rows} rows of {len(header)} values")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: non-finite value")
    return header, rows


def read_wrdata(path, columns, min_rows=10):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from each requested column name (and 'scale', the first
    column) to a float array.
    """
    header, rows = read_table(path, min_rows)
    missing = [name for name in columns if name.lower() not in header]
    if missing:
        raise MeasureError(f"{path}: missing columns {missing} in header {header}")

    scale = rows[:, 0]
    if np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path}: scale column is not monotonic")

    data = {"scale": scale}
    for name in columns:
        data[name] = rows[:, header.index(name.lower())]
    return data


def reached_end(scale, end, tolerance=1e-3):
    """True when a transient ran to its requested end time."""
    return len(scale) > 1 and scale[-1] >= end * (1 - tolerance) and math.isfinite(scale[-1])
