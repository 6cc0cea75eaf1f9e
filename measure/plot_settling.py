"""Plots the differential held output over the hold of the step bench's +FS step."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure.curves import plot_main, save
from measure.records import read_columns
from measure.settling import final_value, read_steps, step_error

HOLD = 50e-9
BAND_PCT = 0.1

# The read instant is 0.5 ns before the end of a normal hold, so the hold began HOLD - 0.5 ns before it.
LEAD = HOLD - 0.5e-9


def plot(folder, image_path, title):
    steps = read_steps(folder / "step.holds")
    if not steps:
        raise ValueError("step.holds has no step")
    read, final_read, fit_start, fit_stop = steps[0]
    time, value = (np.asarray(column) for column in read_columns(folder / "step.trace"))
    error_pct, droop = step_error(time, value, read, final_read, fit_start, fit_stop)

    # the final value, with its droop, moved to the step sample's hold
    final_at_read, slope = final_value(time, value, final_read, fit_start, fit_stop)
    begin = read - LEAD
    shown = (time >= begin - 2e-9) & (time <= read + 10e-9)
    if shown.sum() < 10:
        raise ValueError("the trace does not cover the hold")
    when = time[shown]
    final = final_at_read + slope * (when - read)
    deviation = 100 * (value[shown] - final) / abs(final)
    held = np.interp(read, time, value)
    nanoseconds = 1e9 * (when - begin)
    read_ns = 1e9 * LEAD

    figure, (output, error) = plt.subplots(2, 1, sharex=True, figsize=(8, 5.6), dpi=90,
                                           gridspec_kw={"height_ratios": [1, 1.3]})
    output.plot(nanoseconds, value[shown], color="tab:blue", label="held output outp - outn")
    output.plot(nanoseconds, final, color="black", linestyle="--", linewidth=0.8, label="final value after a run of the same input")
    output.axvline(read_ns, color="tab:red", linestyle=":")
    output.plot(read_ns, held, "o", color="tab:red", markersize=4)
    output.set_ylabel("differential output (V)")
    output.legend(fontsize=8, loc="upper right")
    output.set_title(f"{title}\nfirst sample after a run of the other sign, error {error_pct:.3f} % at the read instant, droop {droop:.2f} mV/us", fontsize=10)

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
