"""Plots the spectra of the model's two tones from a model run folder (needs matplotlib).

usage: python3 doc/plots/model_spectrum.py FOLDER OUTPUT.png [RUN]

FOLDER holds tone_59.txt and tone_2039.txt as benches/model.py leaves them; RUN names the run
and is printed under the plot with this script's name.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benches.model import POINTS, TONES
from measure.spectrum import analyse, read_record


def main(folder, target, run="an unnamed run"):
    figure, axes = plt.subplots(len(TONES), 1, figsize=(7, 5), sharex=True)
    for axis, (_, cycles) in zip(axes, TONES):
        record, _ = read_record(Path(folder) / f"tone_{cycles}.txt", POINTS)
        codes = np.array([row[0] for row in record], dtype=float)
        result = analyse(codes, cycles)
        amplitude = np.abs(np.fft.rfft(codes - codes.mean())) * 2 / POINTS
        level = 20 * np.log10(np.maximum(amplitude, 1e-9) / 512)
        frequency = np.arange(len(level)) / POINTS * 1e3
        axis.plot(frequency[1:], level[1:], linewidth=0.6)
        axis.set_ylim(-130, 5)
        axis.set_ylabel("dBFS")
        axis.set_title(f"{cycles / POINTS * 1e3:.2f} kHz: SNDR {result['sndr_db']:.1f} dB, "
                       f"SFDR {result['sfdr_db']:.1f} dB", fontsize=10)
        axis.grid(linewidth=0.3)
    axes[-1].set_xlabel("frequency (kHz), 1 MS/s, 4096 points")
    figure.text(0.01, 0.01, f"made by doc/plots/model_spectrum.py from {run}", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
