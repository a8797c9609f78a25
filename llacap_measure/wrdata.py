# ---------------------------------------------------------------------------
# wrdata.py -- reader for ngspice wrdata column files
# ---------------------------------------------------------------------------
"""Read the files that ngspice writes with ``wrdata`` under ``set wr_singlescale`` and
``set wr_vecnames``: one header line of names, then one row of numbers per point.  A
complex vector appears as two columns of the same name (real, then imaginary)."""

from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A run's output is missing, unreadable or does not hold what the measurement needs."""


def read_wrdata(path, need=(), min_rows=2):
    """Return {name: array} for one wrdata file; complex vectors come back complex.

    ``need`` lists vectors that must be present; a single-point analysis passes
    ``min_rows=1``.  Every problem with the file raises
    MeasureError naming the file, so a bench's post script fails instead of printing
    a figure made from a broken run.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file (did the simulation run?)")
    text = path.read_text(errors="replace")
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    names = lines[0].split()
    if not names or _is_number(names[0]):
        raise MeasureError(f"{path}: first line is not a header of vector names "
                           "(write with 'set wr_vecnames')")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, "
                               f"header has {len(names)} (truncated or garbled)")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}: line {number} holds a field that is not a number") from None
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} data rows, {min_rows} needed")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds nan or inf")

    vectors = {}
    column = 0
    while column < len(names):
        name = names[column].lower()
        if column + 1 < len(names) and names[column + 1].lower() == name:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            vectors[name] = table[:, column]
            column += 1

    missing = [name for name in need if name.lower() not in vectors]
    if missing:
        raise MeasureError(f"{path}: vectors missing: {', '.join(missing)} "
                           f"(has {', '.join(vectors)})")
    return vectors


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True
