"""Merge the parallel MOS fingers of an extracted netlist into one device each.

Magic writes every finger of a drawn transistor as its own device, so an op-amp of fifteen
devices comes back as more than two hundred, and a transient of the whole S/H runs three times
longer than it must. Fingers that share drain, gate, source, bulk, model and length are one
device with the summed width, finger count and junction areas, exactly as LVS merges them.
Capacitors, resistors and nets are copied unchanged.

    python3 -m layout.parallel EXTRACTED MERGED
"""

import re
import sys
from pathlib import Path

from layout.netlist import logical_lines

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa]?)", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def value(text):
    match = NUMBER.fullmatch(text.strip())
    if match is None:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parameters(words, line):
    result = {}
    for word in words:
        if "=" not in word:
            raise NetlistError(f"parameter without a value in {line!r}")
        key, text = word.split("=", 1)
        result[key.lower()] = text
    return result


class Device:
    def __init__(self, name, nets, model, params, line):
        self.name = name
        self.nets = nets
        self.model = model
        self.params = params
        self.fingers = int(value(params.pop("ng", "1")))
        self.sums = {key: value(params.pop(key, "0")) for key in SUMMED}
        if self.sums["w"] <= 0:
            raise NetlistError(f"device without a width in {line!r}")

    def key(self, swap=False):
        drain, gate, source, bulk = self.nets
        if swap:
            drain, source = source, drain
        rest = tuple(sorted(self.params.items()))
        return (drain, gate, source, bulk, self.model, value(self.params.get("l", "0")), rest)

    def absorb(self, other, swap):
        self.fingers += other.fingers
        for key in SUMMED:
            self.sums[key] += other.sums[SWAPPED.get(key, key) if swap else key]

    def line(self):
        words = [self.name, *self.nets, self.model]
        words += [f"{key}={text}" for key, text in self.params.items()]
        words += [f"ng={self.fingers}"]
        words += [f"{key}={self.sums[key]:.6g}" for key in SUMMED]
        return " ".join(words)


def merge(text):
    """Return the netlist text with parallel MOS fingers merged, and the device counts before and after."""
    output = []
    devices = {}
    before = after = 0
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            devices = {}
        if keyword.startswith("x") and len(words) > 5 and words[5].lower() in MOS_MODELS:
            device = Device(words[0], words[1:5], words[5], parameters(words[6:], line), line)
            before += 1
            key = device.key()
            if key in devices:
                devices[key].absorb(device, swap=False)
                continue
            swapped = device.key(swap=True)
            if swapped in devices:
                devices[swapped].absorb(device, swap=True)
                continue
            devices[key] = device
            after += 1
            output.append(device)
            continue
        output.append(line)
    text = "\n".join(item.line() if isinstance(item, Device) else item for item in output) + "\n"
    return text, before, after


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m layout.parallel EXTRACTED MERGED", file=sys.stderr)
        return 2
    source, target = (Path(argument) for argument in arguments)
    try:
        text, before, after = merge(source.read_text())
    except (OSError, NetlistError) as error:
        print(f"parallel: {source}: {error}", file=sys.stderr)
        return 1
    if before == 0:
        print(f"parallel: {source}: no MOS device", file=sys.stderr)
        return 1
    target.write_text(text)
    print(f"{source}: {before} MOS devices merged into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
