import io
from pathlib import Path

import numpy as np

from measure.errors import MeasureError


def read(path, names=(), scale=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns (scale values, {name: array}), complex where the header names a vector twice in a row.
    names must all be present, and scale, if given, must be the name of the first column.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    header = lines[0].split() if lines else []
    if not header:
        raise MeasureError(f"{path}: empty file")
    if scale is not None and header[0] != scale:
        raise MeasureError(f"{path}: the scale is {header[0]}, not {scale}")
    table = _table(path, lines, len(header))

    bad = np.argwhere(~np.isfinite(table))
    if bad.size:
        row, column = bad[0]
        raise MeasureError(f"{path}: {header[column]} is not finite in data row {row + 1}")
    values = table[:, 0]
    if np.any(np.diff(values) <= 0):
        row = int(np.argmax(np.diff(values) <= 0)) + 2
        raise MeasureError(f"{path}: the scale {header[0]} does not increase at data row {row}")

    vectors = {}
    for name, first, count in _runs(header):
        if count > 2:
            raise MeasureError(f"{path}: {name} names {count} columns in a row")
        data = table[:, first] if count == 1 else table[:, first] + 1j * table[:, first + 1]
        if name == header[0]:
            # ngspice repeats the scale as a data column under 'all'; it must match.
            if not np.allclose(data, values, rtol=1e-12, atol=0):
                raise MeasureError(f"{path}: the column {name} differs from the scale")
            continue
        if name in vectors:
            raise MeasureError(f"{path}: {name} names two separate columns")
        vectors[name] = data

    missing = [name for name in names if name not in vectors]
    if missing:
        found = ", ".join(list(vectors)[:12]) or "none"
        raise MeasureError(f"{path}: no vector {', '.join(missing)} (found: {found})")
    return values, vectors


def _table(path, lines, width):
    body = [line for line in lines[1:] if line.strip()]
    if not body:
        raise MeasureError(f"{path}: a header and no data")
    try:
        return np.loadtxt(io.StringIO("\n".join(body)), ndmin=2, comments=None)
    except ValueError:
        pass

    # name the first bad line
    for row, line in enumerate(body, 1):
        fields = line.split()
        if len(fields) != width:
            raise MeasureError(f"{path}: data row {row} has {len(fields)} columns, the header names {width}")
        for field in fields:
            try:
                float(field)
            except ValueError:
                raise MeasureError(f"{path}: data row {row} holds {field!r}, not a number") from None
    raise MeasureError(f"{path}: unreadable data")


def _runs(header):
    """(name, first column, count) for each run of equal names after the scale."""
    runs = []
    for column, name in enumerate(header[1:], 1):
        if runs and runs[-1][0] == name and runs[-1][1] + runs[-1][2] == column:
            runs[-1][2] += 1
        else:
            runs.append([name, column, 1])
    return [tuple(run) for run in runs]
