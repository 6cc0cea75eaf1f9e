"""Non-overlap gaps of the clock phases at the switch gates."""

import math
import sys
from pathlib import Path

import numpy as np

from measure.records import RecordError, read_records, scalar

SIGNALS = ("clk", "phi1", "phi2", "phi2d")


def read_traces(path, names=SIGNALS):
    """Read an ngspice wrdata file of several vectors on one time scale (time, value pairs)."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such data file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2 * len(names):
            raise RecordError(f"{path}:{number}: expected {2 * len(names)} columns")
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in numbers):
            raise RecordError(f"{path}:{number}: value is not finite")
        if any(numbers[2 * k] != numbers[0] for k in range(len(names))):
            raise RecordError(f"{path}:{number}: vectors on different time points")
        rows.append(numbers[1::2] + [numbers[0]])
    if len(rows) < 2:
        raise RecordError(f"{path}: too few points")
    table = np.array(rows)
    time = table[:, -1]
    if np.any(np.diff(time) <= 0):
        raise RecordError(f"{path}: time does not increase")
    traces = {name: table[:, k] for k, name in enumerate(names)}
    return time, traces


def crossings(time, value, level, rising):
    """Times where value passes level in one direction, interpolated between points."""
    above = np.asarray(value) > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, stop = time[index], time[index + 1]
    low, high = value[index], value[index + 1]
    return start + (level - low) * (stop - start) / (high - low)


def first_after(times, start, stop, what):
    inside = times[(times > start) & (times < stop)]
    if len(inside) == 0:
        raise ValueError(f"{what} has no edge between {start:.4g} s and {stop:.4g} s")
    return inside[0]


def clock_gaps(time, traces, clock_level, switch_level, settle=0.0):
    """Smallest gap in ns of each pair over every clock edge after settle.

    Each phase edge is the first crossing of switch_level after the clock edge that causes it. A
    negative gap is an overlap.
    """
    clk = traces["clk"]
    clock_edges = []
    for rising in (False, True):
        for edge in crossings(time, clk, clock_level, rising):
            if edge > settle:
                clock_edges.append((edge, rising))
    clock_edges.sort()
    if not any(rising for _, rising in clock_edges) or all(rising for _, rising in clock_edges):
        raise ValueError("the trace needs a falling and a rising clock edge after the settling time")

    edges = {}
    for name in ("phi1", "phi2", "phi2d"):
        for rising in (False, True):
            edges[name, rising] = crossings(time, traces[name], switch_level, rising)

    gaps = {"gap_phi1_phi2_ns": [], "gap_phi1_phi2d_ns": [], "gap_phi2d_phi1_ns": []}
    for k, (edge, rising) in enumerate(clock_edges):
        stop = clock_edges[k + 1][0] if k + 1 < len(clock_edges) else time[-1]

        def at(name, direction):
            return first_after(edges[name, direction], edge, stop, f"{name} {'rising' if direction else 'falling'}")

        if rising:
            gaps["gap_phi2d_phi1_ns"].append(at("phi1", True) - at("phi2d", False))
        else:
            phi1_fall = at("phi1", False)
            gaps["gap_phi1_phi2_ns"].append(at("phi2", True) - phi1_fall)
            gaps["gap_phi1_phi2d_ns"].append(at("phi2d", True) - phi1_fall)

    figures = {name: 1e9 * min(values) for name, values in gaps.items()}
    figures["gap_min_ns"] = min(figures.values())
    return figures


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m measure.gaps LEVELS TRACE", file=sys.stderr)
        return 2
    try:
        levels = read_records(argv[1])
        time, traces = read_traces(argv[2])
        figures = clock_gaps(time, traces, scalar(levels, "clock_level"), scalar(levels, "switch_level"),
                             scalar(levels, "settle"))
    except (RecordError, ValueError) as error:
        print(f"gaps: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
