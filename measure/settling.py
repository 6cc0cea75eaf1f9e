"""Settling error of full-scale steps against final values extrapolated past the droop."""

import sys

import numpy as np

from measure.records import RecordError, read_columns, read_records, vector


def final_value(time, value, read_time, fit_start, fit_stop):
    """Final value at read_time and the droop in V/s, from a line fitted late in a stretched hold.

    The line is extrapolated back to read_time, so that leakage after the read does not count as
    error, while the in-hold residual has died out before fit_start.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not read_time < fit_start < fit_stop:
        raise ValueError("the fit window must follow the read instant")
    if read_time < time[0] or fit_stop > time[-1]:
        raise ValueError("the trace does not cover the read instant and the fit window")
    window = (time >= fit_start) & (time <= fit_stop)
    if window.sum() < 5:
        raise ValueError("too few points in the fit window")
    slope, intercept = np.polyfit(time[window], value[window], 1)
    return slope * read_time + intercept, slope


def step_error(time, value, step_read, final_read, fit_start, fit_stop):
    """Error of the held sample at step_read in percent of the final value, and the droop in mV/us.

    The final value is that of a stretched hold read at final_read, at the same point of its hold
    as step_read, after a run of samples of the same input.
    """
    final, slope = final_value(time, value, final_read, fit_start, fit_stop)
    if abs(final) < 1e-6:
        raise ValueError("final value is zero, no step to compare with")
    if final_read <= step_read <= fit_stop:
        raise ValueError("the step sample lies inside the stretched hold")
    if not time[0] <= step_read <= time[-1]:
        raise ValueError("the trace does not cover the step sample")
    held = np.interp(step_read, time, value)
    return 100.0 * abs(held - final) / abs(final), slope * 1e-3


def step_figures(time, value, steps):
    """Worst error and largest droop over the steps, each (step_read, final_read, fit_start, fit_stop).

    The steps must hold both signs of the final value.
    """
    if not steps:
        raise ValueError("no step given")
    signs = {np.sign(final_value(time, value, *step[1:])[0]) for step in steps}
    if signs != {-1.0, 1.0}:
        raise ValueError("the steps do not cover both signs")
    results = [step_error(time, value, *step) for step in steps]
    worst_error = max(error for error, _ in results)
    worst_droop = max((droop for _, droop in results), key=abs)
    return {"settle_error_pct": worst_error, "droop_mv_us": worst_droop}


def read_steps(path):
    records = read_records(path)
    steps = []
    for key in sorted(records):
        if key.startswith("step"):
            step = vector(records, key)
            if len(step) != 4:
                raise RecordError(f"{key} needs the step read, the final read, fit start and fit stop")
            steps.append(tuple(step))
    return steps


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m measure.settling HOLDS TRACE", file=sys.stderr)
        return 2
    try:
        steps = read_steps(argv[1])
        time, value = read_columns(argv[2])
        figures = step_figures(time, value, steps)
    except (RecordError, ValueError) as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1
    print(f"settle_error_pct = {figures['settle_error_pct']:.5f}")
    print(f"droop_mv_us = {figures['droop_mv_us']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
