import re
from pathlib import Path

import numpy as np

from measure import MeasureError

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
STOP_TOLERANCE = 1e-6  # relative


def logical_lines(text):
    # A line that starts with '+' continues the last line that is not a comment. Text after ';' is a comment.
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_wrdata(path, columns, scale, stop=None):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    text = path.read_text(errors="replace")
    if text and not text.endswith("\n"):
        raise MeasureError(f"{path} ends part way through a line, so it was cut short")
    rows = [line.split() for line in text.splitlines()]
    rows = [(number, fields) for number, fields in enumerate(rows, 1) if fields]
    if not rows:
        raise MeasureError(f"{path} is empty")

    # HEADER
    _, header = rows[0]
    names = [name.lower() for name in header]
    if any(NUMBER.fullmatch(name) for name in names):
        raise MeasureError(f"{path} has no line of vector names (set wr_vecnames)")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path} repeats a vector name (set wr_singlescale)")
    if names[0] != scale:
        raise MeasureError(f"{path} has {header[0]} as its scale, not {scale}")
    missing = [name for name in columns if name.lower() not in names]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)} (it has {' '.join(header)})")

    # ROWS
    if len(rows) < 2:
        raise MeasureError(f"{path} has no rows")
    values = []
    for number, fields in rows[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number} has {len(fields)} fields, not {len(names)}")
        bad = [field for field in fields if not NUMBER.fullmatch(field)]
        if bad:
            raise MeasureError(f"{path} line {number} holds {bad[0]!r}, which is not a finite number")
        values.append([float(field) for field in fields])
    data = np.array(values)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value out of range")

    # SCALE
    axis = data[:, 0]
    if np.any(np.diff(axis) < 0):
        raise MeasureError(f"{path} has a {scale} that goes backwards, so it holds more than one run")
    if stop is not None and axis[-1] < stop - STOP_TOLERANCE * abs(stop):
        raise MeasureError(f"{path} stops at {scale} {axis[-1]:.6g}, short of {stop:.6g}, so the run did not finish")

    table = {scale: axis}
    for name in columns:
        table[name] = data[:, names.index(name.lower())]
    return table
