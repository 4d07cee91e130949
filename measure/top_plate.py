"""Top-plate extremes during hold and conversion."""

from .codes import load_edges
from .waves import WaveError, column, crossings


def hold_window(table, threshold):
    """From the opening of the P top switch to the clock edge that loads the first result.

    The switch opens where its bootstrapped gate (gate_p) falls through threshold after the
    sampling instant. Until then the plate still follows the input node, whose coupled
    glitches are not part of the hold.
    """
    sample, load, _ = load_edges(table, threshold)
    opens = [t for t in crossings(table["time"], column(table, "gate_p"), threshold, rising=False)
             if sample <= t < load]
    if not opens:
        raise WaveError("gate_p does not fall between the sampling instant and the load edge")
    return opens[0], load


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
