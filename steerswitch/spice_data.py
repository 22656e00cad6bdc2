# =============================================================================
# spice_data.py    readers for ngspice wrdata and echo output
# =============================================================================
import math
import re
from pathlib import Path

import numpy as np

from steerswitch import MeasurementError

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_columns(path, columns):
    """Read a wrdata file with exactly `columns` numeric columns into an array."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise MeasurementError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two rows of data")
    return np.array(rows)


def read_waveform(path):
    """Time and one voltage from a two-column wrdata file, time strictly rising."""
    data = read_columns(path, 2)
    time, value = data[:, 0], data[:, 1]
    keep = np.concatenate(([True], np.diff(time) > 0))
    time, value = time[keep], value[keep]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not rise")
    return time, value


def figures_in(path, names):
    """The `name = number` lines of a log that give one of `names`; the last one printed wins."""
    found = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"{path}: {match.group(1)} is not a number") from None
    return found


def read_figures(path, names):
    """The `name = number` lines of a log, for each of `names`; the last one printed wins."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file is missing")
    found = figures_in(path, names)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{path}: no value for {', '.join(missing)}")
    return found


def read_raw(path):
    """Vectors of an ASCII raw file with one plot: {name: array}, complex where the plot is."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: raw file is missing")
    lines = path.read_text().splitlines()
    header, names, values = {}, [], []
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: not an ASCII raw file") from None
    is_complex = "complex" in header.get("Flags", "")
    names = [line.split()[1].lower() for line in lines[index + 1:index + 1 + count]]
    body = " ".join(lines[index + 2 + count:]).split()
    if len(names) != count or lines[index + 1 + count].strip() != "Values:":
        raise MeasurementError(f"{path}: variable list is garbled")
    if len(body) != points * (count + 1):
        raise MeasurementError(f"{path}: {len(body)} fields, expected {points * (count + 1)}")
    try:
        for point in range(points):
            fields = body[point * (count + 1) + 1:(point + 1) * (count + 1)]
            if is_complex:
                values.append([complex(*map(float, field.split(","))) for field in fields])
            else:
                values.append([float(field) for field in fields])
    except (TypeError, ValueError):
        raise MeasurementError(f"{path}: value is not a number") from None
    table = np.array(values)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: value is not finite")
    return {name: table[:, column] for column, name in enumerate(names)}
