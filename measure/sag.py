"""Held samples on a varying supply against the same run at a constant supply equal to their own."""

import sys

import numpy as np

from measure.records import RecordError, read_records, scalar, vector

# supply levels closer than this are the same level
VOLTS_MATCH = 1e-3


def supply_span(supply_times, supply_volts, begin, end):
    """Lowest and highest supply from begin to end of a piecewise-linear waveform."""
    inside = [time for time in supply_times if begin < time < end]
    volts = np.interp([begin, end, *inside], supply_times, supply_volts)
    return volts.min(), volts.max()


def constant_at(constants, volts):
    matching = [samples for level, samples in constants if abs(level - volts) <= VOLTS_MATCH]
    return matching[0] if matching else None


def judge(record):
    """Each sample's index, hold end, supply, edge flag and error in V.

    A sample whose reset or hold (one period from its reset) sees the supply move is an edge
    sample. Every sample is compared with the constant run at the supply at its hold end, and an
    edge sample that ends where no constant run was made has no error (None).
    """
    resets = np.asarray(record["resets"], dtype=float)
    varied = np.asarray(record["varied"], dtype=float)
    period = record["period"]
    supply_times = np.asarray(record["supply_times"], dtype=float)
    supply_volts = np.asarray(record["supply_volts"], dtype=float)
    constants = record["constants"]

    if period <= 0:
        raise ValueError("the period must be positive")
    if resets.size == 0 or resets.size != varied.size:
        raise ValueError(f"{resets.size} resets for {varied.size} samples")
    if np.any(np.diff(resets) < period * (1 - 1e-6)):
        raise ValueError("the resets are not a period apart")
    if supply_times.size < 2 or supply_times.size != supply_volts.size:
        raise ValueError("the supply waveform needs times and volts of equal length")
    if np.any(np.diff(supply_times) < 0):
        raise ValueError("the supply waveform goes back in time")
    if resets[0] < supply_times[0] or resets[-1] + period > supply_times[-1] * (1 + 1e-9):
        raise ValueError("the supply waveform does not cover the samples")
    if not constants:
        raise ValueError("no constant run to compare with")
    for volts, samples in constants:
        if len(samples) != varied.size:
            raise ValueError(f"the constant run at {volts} V has {len(samples)} samples, not {varied.size}")

    judged = []
    for index, reset in enumerate(resets):
        end = reset + period
        low, high = supply_span(supply_times, supply_volts, reset, end)
        edge = high - low > VOLTS_MATCH
        volts = float(np.interp(end, supply_times, supply_volts))
        reference = constant_at(constants, volts)
        if reference is None and not edge:
            raise ValueError(f"sample {index} sits at {volts:.3f} V, where no constant run was made")
        error = None if reference is None else varied[index] - reference[index]
        judged.append((index, end, volts, edge, error))
    return judged


def sag_figures(record):
    """Worst judged and worst edge sample and the static difference between two constant runs, in mV."""
    judged = judge(record)
    kept = [abs(error) for _, _, _, edge, error in judged if not edge]
    edges = [error for _, _, _, edge, error in judged if edge]
    if not kept:
        raise ValueError("every sample is an edge sample")
    if not edges:
        raise ValueError("no sample sees the supply move")
    if None in edges:
        raise ValueError("an edge sample ends where no constant run was made")
    edges = [abs(error) for error in edges]
    constants = record["constants"]
    if len(constants) != 2:
        raise ValueError(f"{len(constants)} constant runs, the static difference needs two")
    (_, first), (_, second) = constants
    return {
        "sag_error_mv": 1e3 * max(kept),
        "sag_edge_mv": 1e3 * max(edges),
        "sag_static_mv": 1e3 * np.max(np.abs(np.asarray(first) - np.asarray(second))),
    }


def read_supply_record(path):
    records = read_records(path)
    volts = vector(records, "constant_volts")
    constants = [(level, vector(records, f"constant{number}")) for number, level in enumerate(volts, start=1)]
    return {
        "period": scalar(records, "period"),
        "resets": vector(records, "resets"),
        "supply_times": vector(records, "supply_times"),
        "supply_volts": vector(records, "supply_volts"),
        "varied": vector(records, "varied"),
        "constants": constants,
    }


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m measure.sag RECORD", file=sys.stderr)
        return 2
    try:
        figures = sag_figures(read_supply_record(argv[1]))
    except (RecordError, ValueError) as error:
        print(f"sag: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
