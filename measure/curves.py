"""Readers of the datasheet's curves: loop gain and noise density from ngspice wrdata files."""

import math
import sys
from pathlib import Path

import numpy as np

from measure.gaps import read_traces
from measure.records import RecordError, read_records, scalar


def read_loop(path):
    """Frequency, loop gain in dB and phase in degrees, as written by 'wrdata FILE gain_db phase'."""
    frequency, traces = read_traces(path, ("gain_db", "phase"))
    return frequency, traces["gain_db"], traces["phase"]


def unity_crossing(frequency, gain_db, phase):
    """Unity-gain frequency and phase margin, interpolated in log frequency at the first 0 dB crossing."""
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if gain_db[0] < 20:
        raise ValueError(f"low-frequency loop gain is {gain_db[0]:.1f} dB, under 20 dB")
    if abs(phase[0]) > 45:
        raise ValueError(f"low-frequency loop gain has a phase of {phase[0]:.0f} deg, so it is not positive")
    below = np.nonzero(gain_db < 0)[0]
    if len(below) == 0:
        raise ValueError("the loop gain does not fall below 0 dB")
    k = below[0]
    share = gain_db[k - 1] / (gain_db[k - 1] - gain_db[k])
    unity = frequency[k - 1] * (frequency[k] / frequency[k - 1]) ** share
    margin = 180 + phase[k - 1] + share * (phase[k] - phase[k - 1])
    return unity, margin


def read_noise(path, gain_path=None):
    """Frequency and noise density in V/sqrt(Hz), as written by 'wrdata FILE onoise_spectrum'.

    With gain_path, a record of charge_gain, the density is divided by that gain to refer it to the input.
    """
    frequency, traces = read_traces(path, ("onoise",))
    density = traces["onoise"]
    if np.any(density <= 0):
        raise RecordError(f"{path}: a noise density is not positive")
    if gain_path is not None:
        gain = scalar(read_records(gain_path), "charge_gain")
        if not gain > 0:
            raise RecordError(f"{gain_path}: charge_gain is {gain}")
        density = density / gain
    return frequency, density


def integrated_noise(frequency, density):
    """RMS over the band, with the power density taken as a power law between points (as ngspice does)."""
    power = np.asarray(density, dtype=float) ** 2
    frequency = np.asarray(frequency, dtype=float)
    total = 0.0
    for k in range(len(frequency) - 1):
        ratio = frequency[k + 1] / frequency[k]
        slope = math.log(power[k + 1] / power[k]) / math.log(ratio)
        if abs(slope + 1) < 1e-9:
            total += power[k] * frequency[k] * math.log(ratio)
        else:
            total += power[k] * frequency[k] / (slope + 1) * (ratio ** (slope + 1) - 1)
    return math.sqrt(total)


def save(figure, path, *grids):
    """Grid the given axes, then write the figure and free it."""
    from matplotlib import pyplot

    for axes in grids:
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def plot_main(plot, argv, name):
    """Command line of a curve plot: FOLDER IMAGE TITLE. A missing or garbled data file fails with a message."""
    if len(argv) != 4:
        print(f"usage: python3 -m measure.{name} FOLDER IMAGE TITLE", file=sys.stderr)
        return 2
    try:
        plot(Path(argv[1]), argv[2], argv[3])
    except (RecordError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0
