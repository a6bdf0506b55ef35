"""Swept curve files"""

from pathlib import Path

import numpy as np

from bleta.finder import CurveError, GarbledCurve


class MissingCurve(CurveError):
    pass


def read_curve(path, required=()):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MissingCurve(f"curve {path} not found")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise GarbledCurve(f"curve {path} is not text") from None
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise GarbledCurve(f"curve {path} is empty")

    names = rows[0]
    if any(_is_number(name) for name in names):
        raise GarbledCurve(f"curve {path} has no column names on its first line")
    if len(set(names)) != len(names):
        raise GarbledCurve(f"curve {path} repeats a column name: {' '.join(names)}")
    values = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(names):
            raise GarbledCurve(f"curve {path} line {number} has {len(row)} columns, expected {len(names)}")
        try:
            values.append([float(word) for word in row])
        except ValueError:
            raise GarbledCurve(f"curve {path} line {number} is not numeric: {' '.join(row)}") from None
    if not values:
        raise GarbledCurve(f"curve {path} has no data rows")

    table = np.array(values)
    columns = {name: table[:, i] for i, name in enumerate(names)}
    columns["scale"] = table[:, 0]
    missing = [name for name in required if name not in columns]
    if missing:
        raise GarbledCurve(f"curve {path} lacks columns {', '.join(missing)}")
    return columns


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True
