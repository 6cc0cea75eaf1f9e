"""Plots the noise density of the hold phase and of the reset-phase island charge, both referred to the input."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from measure.curves import integrated_noise, plot_main, read_noise, save


def plot(folder, image_path, title):
    hold = read_noise(folder / "noise_hold.data")
    reset = read_noise(folder / "noise_reset.data", folder / "noise_reset.gain")
    hold_rms = integrated_noise(*hold)
    reset_rms = integrated_noise(*reset)
    total = (hold_rms ** 2 + reset_rms ** 2) ** 0.5

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    axes.loglog(hold[0], hold[1] * 1e9, color="tab:blue",
                label=f"hold phase, differential output: {hold_rms * 1e6:.1f} uVrms")
    axes.loglog(reset[0], reset[1] * 1e9, color="tab:red",
                label=f"reset phase, island charge referred to the input: {reset_rms * 1e6:.1f} uVrms")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise density, input-referred (nV/sqrt(Hz))")
    axes.set_title(f"{title}\n{total * 1e6:.1f} uVrms in all, integrated from {hold[0][0] / 1e3:.0f} kHz to {hold[0][-1] / 1e9:.0f} GHz",
                   fontsize=10)
    axes.legend(fontsize=8, loc="lower left")
    save(figure, image_path, axes)


if __name__ == "__main__":
    sys.exit(plot_main(plot, sys.argv, "plot_noise"))
