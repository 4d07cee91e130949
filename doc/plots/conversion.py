"""Plots one static conversion from its wrdata table (needs matplotlib).

usage: python3 doc/plots/conversion.py TABLE OUTPUT.png [RUN]

RUN names the run that made the table; it is printed under the plot with this script's name.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure.codes import first_result, load_edges
from measure.waves import column, read_table


def main(source, target, run="an unnamed run"):
    table = read_table(source)
    times = [t * 1e9 for t in table["time"]]
    threshold = 0.5 * column(table, "vdd")[0]
    sample, load, _ = load_edges(table, threshold)
    code, _ = first_result(table, threshold)
    vin = column(table, "vin_source")[0]

    figure, (plates, logic) = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True,
                                           gridspec_kw={"height_ratios": [3, 1]})
    plates.plot(times, column(table, "top_p"), label="top_p", linewidth=1)
    plates.plot(times, column(table, "top_n"), label="top_n", linewidth=1)
    plates.plot(times, column(table, "vcm"), label="vcm", linewidth=0.8, linestyle="--")
    plates.set_ylabel("V")
    plates.set_title(f"vin {vin * 1e3:.3f} mV, code {code}", fontsize=10)
    plates.legend(loc="upper right", fontsize=8)
    logic.plot(times, column(table, "track_p"), label="track_p", linewidth=1)
    logic.plot(times, column(table, "clk"), label="clk", linewidth=0.5)
    logic.set_ylabel("V")
    logic.set_xlabel("time (ns)")
    logic.legend(loc="upper right", fontsize=8)
    for axis in (plates, logic):
        axis.axvline(sample * 1e9, color="grey", linewidth=0.5)
        axis.axvline(load * 1e9, color="grey", linewidth=0.5)
        axis.set_xlim(sample * 1e9 - 250, load * 1e9 + 80)
    figure.text(0.01, 0.01, f"made by doc/plots/conversion.py from {run}", fontsize=6,
                color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:4])
