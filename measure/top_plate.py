"""Top-plate extremes during hold and conversion."""

from .waves import WaveError, column, crossings


def hold_window(table, threshold):
    """From the first sampling instant (track_p falls) to the next rise of valid."""
    times = table["time"]
    samples = crossings(times, column(table, "track_p"), threshold, rising=False)
    if not samples:
        raise WaveError("track_p never falls")
    start = samples[0]
    ends = [t for t in crossings(times, column(table, "valid"), threshold, rising=True) if t > start]
    if not ends:
        raise WaveError("no valid pulse after the sampling instant")
    return start, ends[0]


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
