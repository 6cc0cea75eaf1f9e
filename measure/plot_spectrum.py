"""Plots the spectrum of a held-sample record in dBc."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure.curves import save
from measure.records import RecordError, read_records, scalar, vector
from measure.spectrum import bin_power, harmonic_bins, tone_figures


def plot(record_path, image_path, title):
    records = read_records(record_path)
    samples = np.asarray(vector(records, "samples"))
    cycles = int(scalar(records, "cycles"))
    figures = tone_figures(samples, cycles, scalar(records, "amplitude"))
    power = bin_power(samples - samples.mean())
    level = 10 * np.log10(np.maximum(power, 1e-30) / power[cycles])
    bins = np.arange(level.size)

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.vlines(bins[1:], -160, level[1:], color="tab:blue")
    axes.plot(bins[1:], level[1:], "o", color="tab:blue", markersize=3)
    for bin in harmonic_bins(samples.size, cycles, 9):
        axes.annotate("H", (bin, level[bin]), textcoords="offset points", xytext=(0, 4),
                      ha="center", fontsize=7)
    axes.set_ylim(-140, 10)
    axes.set_xlabel(f"bin of {samples.size} held samples (fs / {samples.size})")
    axes.set_ylabel("dBc")
    axes.set_title(f"{title}: THD {figures['thd_dbc']:.1f} dBc, SINAD {figures['sinad_db']:.1f} dB")
    save(figure, image_path, axes)


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m measure.plot_spectrum RECORD IMAGE TITLE", file=sys.stderr)
        return 2
    try:
        plot(argv[1], argv[2], argv[3])
    except (RecordError, ValueError) as error:
        print(f"plot_spectrum: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
