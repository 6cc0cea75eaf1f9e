"""THD, SINAD and gain of a coherently sampled tone."""

import sys

import numpy as np

from measure.records import RecordError, read_records, scalar, vector


def harmonic_bins(samples, cycles, harmonics):
    """Bins of harmonics 2..harmonics after folding, distinct and off the fundamental and DC."""
    bins = []
    for order in range(2, harmonics + 1):
        folded = (order * cycles) % samples
        folded = min(folded, samples - folded)
        if folded not in (0, cycles) and folded not in bins:
            bins.append(folded)
    return bins


def bin_power(record):
    """Mean-square power of each bin of a real record, DC to Nyquist."""
    count = record.size
    power = 2.0 * np.abs(np.fft.rfft(record) / count) ** 2
    power[0] /= 2.0
    if count % 2 == 0:
        power[-1] /= 2.0
    return power


def check_record(record, cycles):
    count = record.size
    if count < 8:
        raise ValueError(f"{count} samples are too few")
    if not np.all(np.isfinite(record)):
        raise ValueError("samples are not finite")
    if cycles != int(cycles) or not 0 < cycles < count / 2:
        raise ValueError(f"tone bin {cycles} is outside the first Nyquist zone of {count} samples")
    if np.gcd(int(cycles), count) != 1:
        raise ValueError(f"{int(cycles)} cycles in {count} samples repeat the same phases")


def tone_gain_db(samples, cycles, amplitude):
    """Held tone amplitude at its bin against the input amplitude, in dB."""
    record = np.asarray(samples, dtype=float)
    check_record(record, cycles)
    if amplitude <= 0:
        raise ValueError("input amplitude must be positive")
    held = np.sqrt(2.0 * bin_power(record)[int(cycles)])
    return 20.0 * np.log10(max(held, 1e-30) / amplitude)


def tone_figures(samples, cycles, amplitude, harmonics=9):
    """Figures of a held-sample record holding `cycles` periods of a tone of input `amplitude`."""
    record = np.asarray(samples, dtype=float)
    check_record(record, cycles)
    if amplitude <= 0:
        raise ValueError("input amplitude must be positive")
    count = record.size
    cycles = int(cycles)

    power = bin_power(record)
    fundamental = power[cycles]
    if fundamental <= 0:
        raise ValueError("no tone in the record")

    distortion = sum(power[bin] for bin in harmonic_bins(count, cycles, harmonics))
    rest = power[1:].sum() - fundamental
    thd = 10.0 * np.log10(max(distortion, 1e-30) / fundamental)
    sinad = 10.0 * np.log10(fundamental / max(rest, 1e-30))
    gain = tone_gain_db(record, cycles, amplitude)
    return {"thd_dbc": thd, "sinad_db": sinad, "gain_db": gain}


def main(argv):
    if len(argv) != 3 or argv[1] not in ("tone", "feedthrough"):
        print("usage: python3 -m measure.spectrum tone|feedthrough RECORD", file=sys.stderr)
        return 2
    try:
        records = read_records(argv[2])
        arguments = (vector(records, "samples"), scalar(records, "cycles"), scalar(records, "amplitude"))
        if argv[1] == "tone":
            figures = tone_figures(*arguments)
        else:
            figures = {"feedthrough_db": tone_gain_db(*arguments)}
    except (RecordError, ValueError) as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
