"""Top-plate extremes over the whole conversion cycle."""

from .codes import sampling_instants
from .waves import WaveError, column, crossings


def cycle_window(table, threshold, conversions=1):
    """From the release of rst_n to the sampling instant after the last of conversions results.

    This takes in the priming cycles, tracking, hold and every conversion, and also the return
    of the array at each load edge and the tracking after it, which belong to every conversion
    in continuous use.
    """
    releases = crossings(table["time"], column(table, "rst_n"), threshold, rising=True)
    if not releases:
        raise WaveError("rst_n is never released")
    instants = sampling_instants(table, threshold)
    if len(instants) < conversions + 1:
        raise WaveError(f"{len(instants)} sampling instants in the table, the window needs {conversions + 1}")
    return releases[0], instants[conversions]


def extremes(table, start, end, plates=("top_p", "top_n")):
    """Lowest top-plate voltage and least margin below vdd, both in volts, inside [start, end].

    plates names the columns taken in, both top plates unless one is asked for.
    """
    times = table["time"]
    vdd = column(table, "vdd")
    columns = [column(table, name) for name in plates]
    if not columns:
        raise WaveError("no plate to measure")
    inside = [i for i, t in enumerate(times) if start <= t <= end]
    if len(inside) < 2:
        raise WaveError("fewer than two samples in the window")
    lowest = min(min(values[i] for values in columns) for i in inside)
    margin = min(vdd[i] - max(values[i] for values in columns) for i in inside)
    return lowest, margin


def lowest_of(table, name, start, end):
    """Lowest value of one column inside [start, end], in volts."""
    times, values = table["time"], column(table, name)
    inside = [values[i] for i, t in enumerate(times) if start <= t <= end]
    if len(inside) < 2:
        raise WaveError("fewer than two samples in the window")
    return min(inside)
