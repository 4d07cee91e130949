"""Plots the transfer error of the transistors and of the model on the same inputs (needs
matplotlib).

usage: python3 doc/plots/transfer.py TRANSISTOR_TABLE MODEL_TABLE OUTPUT.png [RUN]

Each table is the table.txt that `make transfer` or `make model-transfer` writes; RUN names
the runs and is printed under the plot with this script's name.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read(path):
    rows = [line.split() for line in Path(path).read_text().splitlines()[1:] if line.strip()]
    return [(float(row[0]), int(row[3]), float(row[4])) for row in rows]


def main(transistors, model, target, run="unnamed runs"):
    figure, axis = plt.subplots(figsize=(7, 3.6))
    for path, label, marker in ((transistors, "transistors", "o"), (model, "model", "x")):
        rows = read(path)
        axis.plot([row[0] for row in rows], [row[2] for row in rows], marker=marker, markersize=4,
                  linewidth=0.8, label=f"{label}, from the plates")
        axis.plot([row[0] for row in rows], [row[1] for row in rows], marker=marker, markersize=4,
                  linestyle="none", alpha=0.5, label=f"{label}, code error")
    axis.axhline(0, color="grey", linewidth=0.5)
    axis.set_xlabel("input (mV)")
    axis.set_ylabel("transfer error (LSB)")
    axis.legend(fontsize=7)
    axis.grid(linewidth=0.3)
    figure.text(0.01, 0.01, f"made by doc/plots/transfer.py from {run}", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5):
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
