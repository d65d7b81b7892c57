# ngspice wrdata reader

import math
from pathlib import Path

import numpy as np

from almond_line.errors import MeasurementError


def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    text = path.read_text()
    if not text.strip():
        raise MeasurementError(f"{path}: file is empty")

    # Refuse an unterminated last line, because ngspice ends every line and a file cut mid-line does not
    if not text.endswith("\n"):
        raise MeasurementError(f"{path}: last line is not terminated, the file was cut short")

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise MeasurementError(
                f"{path}:{number}: expected {columns} columns, found {len(fields)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unparsed line: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path}:{number}: value is not finite: {line.strip()!r}")
        rows.append(row)
    return np.array(rows, dtype=float)


def read_wrdata(path, vectors=1, complex_values=False):
    """Return the scale and a (points, vectors) array of values written by wrdata."""
    width = 3 if complex_values else 2
    table = read_table(path, width * vectors)
    scale = table[:, 0]

    # Check that every vector shares the scale
    for index in range(1, vectors):
        other = table[:, index * width]
        if not np.allclose(other, scale, rtol=1e-9, atol=0.0):
            raise MeasurementError(f"{path}: vector {index + 1} has a different scale")

    # Check the scale is strictly increasing
    if len(scale) > 1 and not np.all(np.diff(scale) > 0):
        position = int(np.argmin(np.diff(scale))) + 2
        raise MeasurementError(f"{path}: scale is not increasing near data row {position}")

    if complex_values:
        values = table[:, 1::3] + 1j * table[:, 2::3]
    else:
        values = table[:, 1::2]
    return scale, values
