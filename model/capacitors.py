"""Capacitors of a subcircuit in a netlist, and the kit's MIM capacitance at the corner."""

from layout.netlist import lines, number
from model.spice import SimulationError, figures, run

PROBE_FREQUENCY = 1e6


def subcircuit_capacitors(path, cell):
    """Plain capacitors (C lines) of one subcircuit: (node, node, farad)."""
    found, inside, capacitors = False, False, []
    for line in lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1] == cell:
            found = inside = True
        elif keyword.startswith(".ends") and inside:
            inside = False
        elif inside and keyword.startswith("c"):
            if len(words) < 4:
                raise SimulationError(f"{path}: capacitor without a value: {line}")
            capacitors.append((words[1].lower(), words[2].lower(), number(words[3])))
    if not found:
        raise SimulationError(f"{path}: no subcircuit {cell}")
    return capacitors


CAP_DECK = """* Ciesh cap_cmim unit capacitance
.include {header}
{devices}
.control
ac lin 1 {frequency} {frequency}
{prints}
.endc
.end
"""


def mim_capacitance(folder, header, sizes):
    """Capacitance in F of one cap_cmim of each size, from an AC run at the corner."""
    sizes = sorted(set(sizes))
    devices, prints = [], []
    for index, (width, length) in enumerate(sizes):
        devices.append(f"Xmim{index} plate{index} 0 cap_cmim w={width * 1e6:.6g}u l={length * 1e6:.6g}u")
        devices.append(f"Vmim{index} plate{index} 0 dc 0 ac 1")
        prints.append(f"let capacitance = imag(-i(vmim{index})) / (2 * pi * {PROBE_FREQUENCY:g})")
        prints.append(f'echo "mim_{index}_f = $&capacitance"')
    deck = CAP_DECK.format(header=header, devices="\n".join(devices), frequency=f"{PROBE_FREQUENCY:g}",
                           prints="\n".join(prints))
    values = figures(run(deck, "mim_unit", folder), [f"mim_{index}_f" for index in range(len(sizes))],
                     "mim_unit")
    capacitance = {size: values[f"mim_{index}_f"] for index, size in enumerate(sizes)}
    for size, value in capacitance.items():
        if not value > 0:
            raise SimulationError(f"cap_cmim {size} measured {value} F")
    return capacitance
