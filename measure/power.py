"""Average power drawn from the bench supplies over one conversion."""

from .codes import load_edges
from .waves import WaveError, column

CYCLES = 14


def supplied(table, voltage, current, start, end):
    """Mean of -v*i over [start, end] by the trapezoid rule, in watts."""
    times = table["time"]
    volts, amps = column(table, voltage), column(table, current)
    if not times[0] <= start < end <= times[-1]:
        raise WaveError(f"window {start}..{end} outside the table")
    energy = 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), min(times[index], end)
        if right <= left:
            continue
        span = times[index] - times[index - 1]

        def power(when):
            fraction = (when - times[index - 1]) / span
            v = volts[index - 1] + fraction * (volts[index] - volts[index - 1])
            i = amps[index - 1] + fraction * (amps[index] - amps[index - 1])
            return -v * i

        energy += 0.5 * (power(left) + power(right)) * (right - left)
    return energy / (end - start)


def conversion_window(table, threshold, period):
    """The fourteen clock periods that end where the first result loads."""
    _, load, _ = load_edges(table, threshold)
    return load - CYCLES * period, load
