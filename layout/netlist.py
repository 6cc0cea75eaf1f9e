"""Device sizes of one subcircuit, read from a block's SPICE netlist by instance name."""

import re

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def logical_lines(text):
    """SPICE lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def lines(path):
    joined = []
    for raw in open(path).read().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line.strip())
    return joined


class Device:
    def __init__(self, name, nodes, model, params):
        self.name, self.nodes, self.model, self.params = name, nodes, model, params

    def part(self, parts, **changes):
        """One of `parts` equal parallel pieces (widths and fingers divided), or a copy with changes."""
        params = dict(self.params)
        for key in ("w", "ng"):
            if key in params and parts > 1:
                params[key] = params[key] / parts
        assert parts == 1 or self.count("ng") % parts == 0, f"{self.name}: ng not divisible by {parts}"
        params.update(changes)
        return Device(self.name, list(self.nodes), self.model, params)

    def um(self, key):
        return self.params[key] * 1e6

    def count(self, key):
        return int(round(self.params.get(key, 1)))


def ports(path, cell):
    for line in lines(path):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise ValueError(f"{path}: no subcircuit {cell}")


def read(path, cell):
    """Devices of subcircuit `cell` in netlist order, keyed by upper-case instance name."""
    devices, inside = {}, False
    for line in lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1] == cell:
            inside = True
        elif keyword == ".ends" and inside:
            return devices
        elif inside and keyword.startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            device = Device(words[0].upper(), positional[:-1], positional[-1],
                            {key.lower(): number(value) for key, value in params.items()})
            devices[device.name] = device
    raise ValueError(f"{path}: no subcircuit {cell}")
