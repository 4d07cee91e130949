"""Top-plate extremes over the whole conversion cycle."""

from .codes import load_edges
from .waves import WaveError, column, crossings


def cycle_window(table, threshold):
    """From the release of rst_n to the clock edge that loads the first result.

    This takes in the priming cycles, tracking, hold and conversion, and the return of the
    array at the start of the load cycle is the next conversion's.
    """
    releases = crossings(table["time"], column(table, "rst_n"), threshold, rising=True)
    if not releases:
        raise WaveError("rst_n is never released")
    _, load, _ = load_edges(table, threshold)
    return releases[0], load


def extremes(table, start, end):
    """Lowest top-plate voltage and least margin below vdd, both in volts, inside [start, end]."""
    times = table["time"]
    top_p, top_n, vdd = (column(table, name) for name in ("top_p", "top_n", "vdd"))
    inside = [i for i, t in enumerate(times) if start <= t <= end]
    if len(inside) < 2:
        raise WaveError("fewer than two samples in the window")
    lowest = min(min(top_p[i], top_n[i]) for i in inside)
    margin = min(vdd[i] - max(top_p[i], top_n[i]) for i in inside)
    return lowest, margin
