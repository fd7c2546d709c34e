# ----------------------------------------------------------------------------
# spicedata.py    ngspice wrdata tables
# ----------------------------------------------------------------------------
import math
import pathlib

import numpy as np

from . import MeasurementError


def number_rows(path, rows, first_line=2):
    """Rows of fields as finite floats; blank rows are skipped, any other text fails."""
    numbers = []
    for number, fields in enumerate(rows, start=first_line):
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unparsed line: {' '.join(fields)[:60]!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: value that is not finite")
        numbers.append(values)
    return numbers


def read_table(path, columns=None):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Complex vectors appear as two columns, real and imaginary; the caller names them.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such data file")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no data rows")
    names = lines[0].split()
    rows = number_rows(path, [line.split() for line in lines[1:]])
    widths = {len(row) for row in rows}
    if len(widths) != 1:
        raise MeasurementError(f"{path}: rows of unequal length {sorted(widths)}")
    data = np.array(rows)
    if columns is None:
        if data.shape[1] != len(names):
            raise MeasurementError(f"{path}: {len(names)} names for {data.shape[1]} columns")
        columns = names
    elif data.shape[1] != len(columns):
        raise MeasurementError(f"{path}: expected {len(columns)} columns, found {data.shape[1]}")
    return {name: data[:, index] for index, name in enumerate(columns)}
