"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

from pathlib import Path

import numpy as np

from . import MeasurementError


def read(path, minimum_rows=2):
    """Return {name: array} with the scale first; a complex vector takes two columns of one name."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    text = path.read_text(errors="replace")
    if text and not text.endswith("\n"):
        raise MeasurementError(f"{path} ends in the middle of a line: truncated")
    lines = text.splitlines()
    if not lines:
        raise MeasurementError(f"{path} is empty")
    names = lines[0].split()
    if len(names) < 2:
        raise MeasurementError(f"{path}: no header of vector names")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: a field is not a number") from None
    if len(rows) < minimum_rows:
        raise MeasurementError(f"{path}: {len(rows)} rows, at least {minimum_rows} needed")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")

    vectors, column = {}, 0
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name and column > 0:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            vectors[name] = data[:, column]
            column += 1
    return vectors


def column(vectors, name, path="data"):
    if name not in vectors:
        raise MeasurementError(f"{path}: no vector {name} (has {', '.join(vectors)})")
    return vectors[name]
