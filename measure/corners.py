import csv
import math
from collections.abc import Mapping
from pathlib import Path

from measure import MeasureError


def worst_corner(direction, values):
    if direction not in ("min", "max"):
        raise ValueError(f"direction is 'min' or 'max', not {direction!r}")
    pairs = list(values.items()) if isinstance(values, Mapping) else list(values)
    if not pairs:
        raise MeasureError("no corner has a value")
    for corner, value in pairs:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"corner {corner} has no finite value ({value!r})")

    # equal values go to the first corner by name, whatever order they came in
    sign = 1 if direction == "min" else -1
    corner, value = min(pairs, key=lambda pair: (sign * pair[1], str(pair[0])))
    return corner, value


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasureError(f"{path} has no row, where and value columns")
        rows = {}
        for line, record in enumerate(reader, 2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise MeasureError(f"{path} line {line} has no number in value") from None
            if not record["row"] or not record["where"] or not math.isfinite(value):
                raise MeasureError(f"{path} line {line} is incomplete")
            rows.setdefault(record["row"], []).append((record["where"], value))
    if not rows:
        raise MeasureError(f"{path} has no values")
    return rows
