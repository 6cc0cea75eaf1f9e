"""Plots the differential held output over the first stretched hold of the step bench."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure.curves import plot_main, save
from measure.records import RecordError, read_columns, read_records, vector
from measure.settling import hold_figures

HOLD = 50e-9
BAND_PCT = 0.1

# The read instant is 0.5 ns before the end of a normal hold, so the hold began HOLD - 0.5 ns before it.
LEAD = HOLD - 0.5e-9


def plot(folder, image_path, title):
    hold = vector(read_records(folder / "step.holds"), "hold1")
    if len(hold) != 3:
        raise RecordError("hold1 needs read, fit start and fit stop")
    read, fit_start, fit_stop = hold
    time, value = (np.asarray(column) for column in read_columns(folder / "step.trace"))
    error_pct, droop = hold_figures(time, value, read, fit_start, fit_stop)

    window = (time >= fit_start) & (time <= fit_stop)
    slope, intercept = np.polyfit(time[window], value[window], 1)
    begin = read - LEAD
    shown = (time >= begin - 2e-9) & (time <= read + 10e-9)
    if shown.sum() < 10:
        raise ValueError("the trace does not cover the hold")
    when = time[shown]
    final = slope * when + intercept
    deviation = 100 * (value[shown] - final) / abs(final)
    held = np.interp(read, time, value)
    nanoseconds = 1e9 * (when - begin)
    read_ns = 1e9 * LEAD

    figure, (output, error) = plt.subplots(2, 1, sharex=True, figsize=(8, 5.6), dpi=90,
                                           gridspec_kw={"height_ratios": [1, 1.3]})
    output.plot(nanoseconds, value[shown], color="tab:blue", label="held output outp - outn")
    output.plot(nanoseconds, final, color="black", linestyle="--", linewidth=0.8, label="final value")
    output.axvline(read_ns, color="tab:red", linestyle=":")
    output.plot(read_ns, held, "o", color="tab:red", markersize=4)
    output.set_ylabel("differential output (V)")
    output.legend(fontsize=8, loc="upper right")
    output.set_title(f"{title}\nfirst stretched hold, error {error_pct:.3f} % at the read instant, droop {droop:.2f} mV/us", fontsize=10)

    error.plot(nanoseconds, deviation, color="tab:blue")
    error.axhspan(-BAND_PCT, BAND_PCT, color="tab:green", alpha=0.2, label=f"final value +/- {BAND_PCT} %")
    error.axvline(read_ns, color="tab:red", linestyle=":", label=f"read instant, {read_ns:.1f} ns into hold")
    error.set_ylim(-5 * BAND_PCT, 5 * BAND_PCT)
    error.set_ylabel("error (% of final value)")
    error.set_xlabel("time from the start of hold (ns)")
    error.legend(fontsize=8, loc="upper right")
    save(figure, image_path, output, error)


if __name__ == "__main__":
    sys.exit(plot_main(plot, sys.argv, "plot_settling"))
