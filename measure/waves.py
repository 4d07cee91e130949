"""Reading ngspice wrdata tables (wr_singlescale, wr_vecnames)."""

import math
from pathlib import Path


class WaveError(ValueError):
    pass


def read_table(path):
    """Return {name: [values]} with 'time' first; reject short, ragged or non-numeric tables."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two samples")

    names = [name.lower() for name in lines[0]]
    if names[0] != "time" or len(set(names)) != len(names):
        raise WaveError(f"{path}: header {lines[0]} is not a wrdata header")

    columns = {name: [] for name in names}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise WaveError(f"{path}:{number}: {len(row)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in row]
        except ValueError as error:
            raise WaveError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveError(f"{path}:{number}: non-finite value")
        for name, value in zip(names, values):
            columns[name].append(value)

    times = columns["time"]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise WaveError(f"{path}: time runs backwards")
    return columns


def column(table, name):
    key = name.lower()
    for candidate in (key, f"v({key})"):
        if candidate in table:
            return table[candidate]
    raise WaveError(f"no column {name}")


def crossings(times, values, level, rising=True):
    """Times where values cross level in one direction, linearly interpolated."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            fraction = (level - before) / (after - before)
            found.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return found


def value_at(times, values, when):
    if not times[0] <= when <= times[-1]:
        raise WaveError(f"time {when} outside the table")
    for index in range(1, len(times)):
        if times[index] >= when:
            span = times[index] - times[index - 1]
            if span == 0:
                return values[index]
            fraction = (when - times[index - 1]) / span
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    return values[-1]
