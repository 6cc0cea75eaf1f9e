"""Plots the loop gain of the S/H's op-amp loop in reset and in hold, with the phase margins."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from measure.curves import plot_main, read_loop, save, unity_crossing
from measure.records import read_records, vector


def curves(folder):
    """Label and (frequency, gain, phase, unity, margin) of the reset run and of each hold output."""
    outputs = vector(read_records(folder / "loop.levels"), "hold_outputs")
    runs = [("reset", folder / "loop_reset.data")]
    runs += [(f"hold, out {level:.2f} V", folder / f"loop_hold{k}.data") for k, level in enumerate(outputs, start=1)]
    result = []
    for label, path in runs:
        frequency, gain_db, phase = read_loop(path)
        result.append((label, frequency, gain_db, phase, *unity_crossing(frequency, gain_db, phase)))
    return result


def plot(folder, image_path, title):
    runs = curves(folder)
    reset_margin = runs[0][5]
    hold_margin = min(run[5] for run in runs[1:])

    figure, (magnitude, angle) = plt.subplots(2, 1, sharex=True, figsize=(8, 5.6), dpi=90)
    colors = ["tab:red", "tab:blue", "tab:cyan", "tab:purple"]
    for (label, frequency, gain_db, phase, unity, margin), color in zip(runs, colors):
        magnitude.semilogx(frequency, gain_db, color=color, label=f"{label}: PM {margin:.1f} deg at {unity / 1e6:.0f} MHz")
        angle.semilogx(frequency, phase, color=color)
        magnitude.plot(unity, 0, "o", color=color, markersize=4)
        angle.vlines(unity, -180, margin - 180, color=color, linestyle=":")
        angle.plot(unity, margin - 180, "o", color=color, markersize=4)

    magnitude.axhline(0, color="black", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_ylim(-40, 60)
    magnitude.legend(fontsize=8, loc="lower left")
    magnitude.set_title(f"{title}\nphase margin {reset_margin:.1f} deg in reset, {hold_margin:.1f} deg in hold (worst)",
                        fontsize=10)
    angle.axhline(-180, color="black", linewidth=0.8)
    angle.set_ylabel("phase (deg)")
    angle.set_ylim(-270, 30)
    angle.set_yticks(range(-270, 31, 45))
    angle.set_xlabel("frequency (Hz)")
    save(figure, image_path, magnitude, angle)


if __name__ == "__main__":
    sys.exit(plot_main(plot, sys.argv, "plot_loop"))
