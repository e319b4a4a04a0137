"""Reading of ngspice wrdata tables."""

import math
from pathlib import Path


class MeasureError(Exception):
    pass


def read_columns(path, count):
    """Return `count` columns of a wrdata file as lists of floats."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    columns = [[] for _ in range(count)]
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) < count:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, {count} expected")
        try:
            values = [float(field) for field in fields[:count]]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()}")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not finite: {line.strip()}")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    return columns

