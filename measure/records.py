"""Key and value records written by the benches' control sections."""

import math
from pathlib import Path


class RecordError(ValueError):
    pass


def read_records(path):
    """Read lines of 'key value [value ...]' into a dict of float lists."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record file")
    records = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) < 2:
            raise RecordError(f"{path}:{number}: key without a value")
        key = words[0]
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}:{number}: value is not finite")
        if key in records:
            raise RecordError(f"{path}:{number}: key {key} given twice")
        records[key] = values
    return records


def scalar(records, key):
    values = records.get(key)
    if values is None:
        raise RecordError(f"missing key {key}")
    if len(values) != 1:
        raise RecordError(f"key {key} needs one value, has {len(values)}")
    return values[0]


def vector(records, key):
    values = records.get(key)
    if values is None:
        raise RecordError(f"missing key {key}")
    return values


def read_columns(path, columns=2):
    """Read an ngspice wrdata file of one trace: time and value columns."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such data file")
    time, value = [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != columns:
            raise RecordError(f"{path}:{number}: expected {columns} columns")
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number") from None
        time.append(numbers[0])
        value.append(numbers[1])
    if len(time) < 2:
        raise RecordError(f"{path}: too few points")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise RecordError(f"{path}: time does not increase")
    return time, value
