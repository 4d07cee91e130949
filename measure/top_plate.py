"""Top-plate extremes during hold and conversion."""

from .codes import load_edges
from .waves import WaveError, column


def hold_window(table, threshold):
    """From the first sampling instant (track_p falls) to the clock edge that loads its result."""
    start, load, _ = load_edges(table, threshold)
    return start, load


def extremes(table, start, end):
    """Lowest top-plate voltage and least margin below vdd, both in volts, inside [start, end]."""
    times = table["time"]
    top_p, top_n, vdd = (column(table, name) for name in ("top_p", "top_n", "vdd"))
    inside = [i for i, t in enumerate(times) if start <= t <= end]
    if len(inside) < 2:
        raise WaveError("fewer than two samples in the hold window")
    lowest = min(min(top_p[i], top_n[i]) for i in inside)
    margin = min(vdd[i] - max(top_p[i], top_n[i]) for i in inside)
    return lowest, margin
