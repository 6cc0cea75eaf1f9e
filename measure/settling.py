"""Settling error at the end of hold against a final value extrapolated past the droop."""

import sys

import numpy as np

from measure.records import RecordError, read_columns, read_records, vector


def hold_figures(time, value, read_time, fit_start, fit_stop):
    """Error at read_time in percent of the final value, and the droop in mV/us.

    The final value is a straight line fitted over [fit_start, fit_stop] late in a stretched hold
    and extrapolated back to read_time, so that leakage after the read does not count as error.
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
    final = slope * read_time + intercept
    if abs(final) < 1e-6:
        raise ValueError("final value is zero, no step to compare with")
    held = np.interp(read_time, time, value)
    error_pct = 100.0 * abs(held - final) / abs(final)
    droop_mv_us = slope * 1e-3
    return error_pct, droop_mv_us


def step_figures(time, value, holds):
    """Worst error and largest droop over the stretched holds, each (read, fit_start, fit_stop)."""
    if not holds:
        raise ValueError("no stretched hold given")
    results = [hold_figures(time, value, *hold) for hold in holds]
    worst_error = max(error for error, _ in results)
    worst_droop = max((droop for _, droop in results), key=abs)
    return {"settle_error_pct": worst_error, "droop_mv_us": worst_droop}


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m measure.settling HOLDS TRACE", file=sys.stderr)
        return 2
    try:
        records = read_records(argv[1])
        holds = []
        for key in sorted(records):
            if key.startswith("hold"):
                hold = vector(records, key)
                if len(hold) != 3:
                    raise RecordError(f"{key} needs read, fit start and fit stop")
                holds.append(tuple(hold))
        time, value = read_columns(argv[2])
        figures = step_figures(time, value, holds)
    except (RecordError, ValueError) as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1
    print(f"settle_error_pct = {figures['settle_error_pct']:.5f}")
    print(f"droop_mv_us = {figures['droop_mv_us']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
