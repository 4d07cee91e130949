"""Plots both top plates over one whole conversion cycle, the return at k = 0 and the track
after it included, from the rails run (needs matplotlib).

usage: python3 doc/plots/top_plates.py FOLDER OUTPUT.png [RUN]

FOLDER holds rails_0.txt (0 V input) and rails_1.txt (1.0 V input) as benches/rails.py leaves
them, for example build/signoff/adc.sim.rails/spec/rails/slow_vdd_1.32 after
`signoff sim signoff/adc.toml rails --corner slow --at vdd=1.32`. RUN names the run and is
printed under the plot with this script's name.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure.codes import load_edges
from measure.top_plate import cycle_window, extremes
from measure.waves import column, crossings, read_table

TABLES = ("rails_0.txt", "rails_1.txt")


def draw(axis, table):
    """One panel, in ns from the load edge, over one whole cycle: from the first sampling instant
    through the search, the return at k = 0 and the track to the next sampling instant."""
    threshold = 0.5 * column(table, "vdd")[0]
    sample, load, _ = load_edges(table, threshold)
    start, end = cycle_window(table, threshold)
    rises = crossings(table["time"], column(table, "track_p"), threshold, rising=True)
    track = min(t for t in rises if t > load)
    lowest, margin = extremes(table, start, end)
    vin = column(table, "vin_source")[0]

    first, last = sample - 8e-9, min(end + 8e-9, table["time"][-1])
    shown = [i for i, t in enumerate(table["time"]) if first <= t <= last]
    times = [(table["time"][i] - load) * 1e9 for i in shown]
    traces = {name: [column(table, name)[i] for i in shown] for name in ("top_p", "top_n", "vdd")}

    axis.plot(times, traces["top_p"], label="top_p", linewidth=1)
    axis.plot(times, traces["top_n"], label="top_n", linewidth=1)
    axis.plot(times, traces["vdd"], label="vdd", color="black", linewidth=0.6, linestyle="--")
    axis.axhline(0.0, color="black", linewidth=0.6, linestyle=":", label="ground")

    for when, name, side in ((sample, "sampling", 1), (load, "k = 0", -1), (track, "track", 1),
                             (end, "sampling", -1)):
        axis.axvline((when - load) * 1e9, color="grey", linewidth=0.5)
        axis.annotate(name, ((when - load) * 1e9, 0.8), xycoords=("data", "axes fraction"), xytext=(2 * side, 0),
                      textcoords="offset points", fontsize=7, color="grey", ha="left" if side > 0 else "right")

    plates = traces["top_p"] + traces["top_n"]
    axis.set_ylim(min(plates + [0.0]) - 0.1, max(plates + traces["vdd"]) + 0.1)
    axis.set_xlim(times[0], times[-1])
    axis.set_ylabel("V")
    axis.set_title(f"vin {vin:.3f} V: lowest {lowest * 1e3:.2f} mV, least margin below vdd "
                   f"{margin * 1e3:.2f} mV from the release of rst_n to sampling", fontsize=9)
    axis.legend(loc="center right", fontsize=7)


def main(folder, target, run="an unnamed run"):
    figure, axes = plt.subplots(len(TABLES), 1, figsize=(8.9, 5.55))
    for axis, name in zip(axes, TABLES):
        draw(axis, read_table(Path(folder) / name))
    axes[-1].set_xlabel("time from the load edge (ns)")
    figure.text(0.01, 0.01, f"made by doc/plots/top_plates.py from {run}", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    main(*sys.argv[1:4])
