"""Memory of the held samples: spread of equal full-scale samples and g at the end of reset by history."""

import sys

import numpy as np

from measure.records import RecordError, read_records, scalar, vector

RUN = 5


def spread_by_level(values, levels):
    """Largest difference between values that share a level."""
    spreads = []
    for level in (-1, 1):
        chosen = values[levels == level]
        if chosen.size < 2:
            raise ValueError(f"fewer than two samples at level {level:+d} after the warm-up")
        spreads.append(chosen.max() - chosen.min())
    return max(spreads)


def after_run(values, levels, level, warmup):
    """Value of the sample after the last run of RUN samples at level, warm-up excluded."""
    found = None
    for index in range(warmup + RUN, len(levels)):
        if np.all(levels[index - RUN:index] == level) and levels[index] != level:
            found = values[index]
    if found is None:
        raise ValueError(f"no run of {RUN} samples at level {level:+d} is followed by a reversal")
    return found


def memory_figures(levels, samples, virtual_ground, warmup):
    """Figures in mV of held samples and of the differential g at the end of each sample's reset."""
    levels = np.asarray(levels, dtype=float)
    samples = np.asarray(samples, dtype=float)
    virtual_ground = np.asarray(virtual_ground, dtype=float)
    if not levels.size == samples.size == virtual_ground.size:
        raise ValueError(f"{levels.size} levels, {samples.size} samples and {virtual_ground.size} g values")
    if not set(levels) <= {-1.0, 1.0}:
        raise ValueError("a level is neither +1 nor -1")
    if warmup != int(warmup) or not 0 <= warmup < levels.size:
        raise ValueError(f"warm-up of {warmup} samples does not fit {levels.size} samples")
    wrong = np.flatnonzero(np.sign(samples) != levels)
    if wrong.size:
        raise ValueError(f"held sample {wrong[0]} has the wrong sign for its level")

    warmup = int(warmup)
    kept = slice(warmup, None)
    after_plus = after_run(virtual_ground, levels, 1, warmup)
    after_minus = after_run(virtual_ground, levels, -1, warmup)
    return {
        "memory_mv": 1e3 * spread_by_level(samples[kept], levels[kept]),
        "g_memory_mv": 1e3 * spread_by_level(virtual_ground[kept], levels[kept]),
        "g_after_plus_mv": 1e3 * after_plus,
        "g_after_minus_mv": 1e3 * after_minus,
    }


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m measure.memory RECORD", file=sys.stderr)
        return 2
    try:
        records = read_records(argv[1])
        figures = memory_figures(vector(records, "levels"), vector(records, "samples"),
                                 vector(records, "g"), scalar(records, "warmup"))
    except (RecordError, ValueError) as error:
        print(f"memory: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
