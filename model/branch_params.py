import sys
from collections import Counter
from dataclasses import dataclass

from layout.netlist import read
from model.capacitors import mim_capacitance, subcircuit_capacitors
from model.spice import SimulationError, environment, figures, prepare, run

REFERENCE = 0.2
COMMON_MODE = 0.3
FREQUENCY = 10e6
# the feedthrough benches' tone, 6/13 of the sampling rate
TONE_FREQUENCY = 6 / 13 * 10e6

R_LEVELS = (0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55)
S1_LEVELS = (0.002, 0.005, 0.01, 0.015, 0.02, 0.025)
CX_LEVELS = (0.05, 0.15, 0.25, 0.35, 0.45, 0.55)

# capacitor nets by side: C1 from g to x, Cf from g to out, C2 from top to bottom
NETS = {
    "c1": {"p": ("gp", "xp"), "n": ("gn", "xn")},
    "cf": {"p": ("gp", "outp"), "n": ("gn", "outn")},
    "c2": {"p": ("top_p", "bottom_p"), "n": ("top_n", "bottom_n")},
}


@dataclass(frozen=True)
class BranchParams:
    c1_pf: float
    c2_pf: float
    cf_pf: float
    r_levels: tuple        # V, input node
    r_ohm: tuple
    s1_levels: tuple       # V, S1 drain in phi2
    s1_ron_ohm: tuple
    cx_levels: tuple       # V, x in phi1
    cx_pf: tuple
    c1_path_pf: tuple      # C1 and C2 as g sees them from x in phi2 at the feedthrough tone, (real, imaginary)
    c2_path_pf: tuple
    source_ohm: float = 100.0


# CAPACITORS IN THE NETLIST

def capacitors(netlist, cell="branch"):
    """MIM units and plain capacitance of each capacitor and side, by the nets that they join.

    Returns {name: {side: (Counter of units by (w, l), plain farads)}}.
    """
    found = {name: {side: [Counter(), 0.0] for side in sides} for name, sides in NETS.items()}
    by_nets = {frozenset(nets): found[name][side] for name, sides in NETS.items()
               for side, nets in sides.items()}

    for device in read(netlist, cell).values():
        if device.model.lower() != "cap_cmim":
            continue
        if len(device.nodes) != 2:
            raise ValueError(f"{netlist}: {device.name} has {len(device.nodes)} nodes")
        nets = frozenset(node.lower() for node in device.nodes)
        if nets == {"vss"}:
            continue
        if nets not in by_nets:
            raise ValueError(f"{netlist}: {device.name} joins {' and '.join(device.nodes)}, no branch capacitor")
        size = tuple(device.params.get(key) for key in ("w", "l"))
        if None in size:
            raise ValueError(f"{netlist}: {device.name} has no w or l")
        by_nets[nets][0][size] += device.count("m")

    # Extracted wiring between the same two nets is in parallel with the capacitor.
    for first, second, value in subcircuit_capacitors(netlist, cell):
        nets = frozenset((first, second))
        if nets in by_nets:
            by_nets[nets][1] += value

    for name, sides in found.items():
        for side, (units, _) in sides.items():
            if not units:
                raise ValueError(f"{netlist}: no {name.upper()} units on the {side} side")
    return {name: {side: (units, plain) for side, (units, plain) in sides.items()}
            for name, sides in found.items()}


def sizes(found):
    return sorted({size for sides in found.values() for units, _ in sides.values() for size in units})


def capacitance(units, plain, unit_farads):
    return sum(count * unit_farads[size] for size, count in units.items()) + plain


# DECK

DECK = """* Ciesh branch parameters
.include {header}
.include {netlist}
.csparam vdd={{vdd}}

Xdut inp inn xp xn gp gn outp outn vref phi1 phi2 phi2d vss branch
Vss vss 0 0
Vref vref 0 {reference}
Vgp gp 0 {reference}
Vgn gn 0 {reference}
Voutp outp 0 {reference}
Voutn outn 0 {reference}
Vphi1 phi1 0 {{vdd}}
Vphi2 phi2 0 0
Vphi2d phi2d 0 0
Vinp inp 0 {common}
Vinn inn 0 {common}
Vxp xp 0 dc {common} ac 1
Vxn xn 0 {common}

.control
{steps}
.endc
.end
"""

# The AC current into x, less the share that flows into g, is what x sees besides C1. The x-side
# C2 switch and S1 are off in phi1, so their junctions are part of it.
CX_STEP = """alter vinp dc = {level}
alter vxp dc = {level}
alter vinn dc = {other}
alter vxn dc = {other}
ac lin 1 {frequency} {frequency}
let cx_{index} = (imag(-i(vxp)) - imag(i(vgp))) / (2 * pi * {frequency})
print cx_{index}
"""

PHI2 = """alter vphi1 dc = 0
alter vphi2 dc = $&vdd
alter vphi2d dc = $&vdd
"""

# R is taken from the input to x held at ground, as in phi2 where the divider works.
R_STEP = """alter vinp dc = {level}
alter vinn dc = {level}
alter vxp dc = 0
alter vxn dc = 0
op
let r_{index} = ({level} / -i(vinp) + {level} / -i(vinn)) / 2
print r_{index}
"""

# The input follows x, so that R carries no current and all of it flows into S1.
S1_STEP = """alter vinp dc = {level}
alter vinn dc = {level}
alter vxp dc = {level}
alter vxn dc = {level}
op
let ron_{index} = ({level} / -i(vxp) + {level} / -i(vxn)) / 2
print ron_{index}
"""

# In phi2 the C2 path runs through its two switches, so at the tone it lags C1 by about
# omega Ron C2, which equation (1) does not cancel. Each x is driven alone and the current into gp
# read as a capacitance.
PATH_STEP = """alter vinp dc = {common}
alter vinn dc = {common}
alter vxp dc = 0.005
alter vxn dc = 0.005
alter vxp ac = {p}
alter vxn ac = {n}
ac lin 1 {frequency} {frequency}
let {name}_real = imag(i(vgp)) / (2 * pi * {frequency})
let {name}_imag = -real(i(vgp)) / (2 * pi * {frequency})
print {name}_real {name}_imag
"""


def deck(header, netlist):
    steps = []
    for index, level in enumerate(CX_LEVELS):
        steps.append(CX_STEP.format(level=level, other=round(2 * COMMON_MODE - level, 6),
                                    frequency=FREQUENCY, index=index))
    steps.append(PHI2)
    steps += [R_STEP.format(level=level, index=index) for index, level in enumerate(R_LEVELS)]
    steps += [S1_STEP.format(level=level, index=index) for index, level in enumerate(S1_LEVELS)]
    steps.append(PATH_STEP.format(common=COMMON_MODE, p=1, n=0, frequency=TONE_FREQUENCY, name="c1_path"))
    steps.append(PATH_STEP.format(common=COMMON_MODE, p=0, n=1, frequency=TONE_FREQUENCY, name="c2_path"))
    return DECK.format(header=header, netlist=netlist, reference=REFERENCE, common=COMMON_MODE,
                       steps="".join(steps))


# PARAMETERS

def positive(values, name):
    for key, value in values.items():
        if not value > 0:
            raise SimulationError(f"{name}: {key} = {value} is not positive")
    return values


def branch_params(folder, header, netlist):
    """Branch parameters at the corner of `header`, from the branch subcircuit in `netlist`."""
    found = capacitors(netlist)
    prepare(folder, header)
    unit_farads = mim_capacitance(folder, header, sizes(found))
    printed = run(deck(header, netlist), "branch_params", folder)
    names = ([f"cx_{index}" for index in range(len(CX_LEVELS))]
             + [f"r_{index}" for index in range(len(R_LEVELS))]
             + [f"ron_{index}" for index in range(len(S1_LEVELS))]
             + [f"{path}_{part}" for path in ("c1_path", "c2_path") for part in ("real", "imag")])
    values = figures(printed, names, source=f"{folder}/branch_params.log")
    positive({name: values[name] for name in names if not name.startswith("cx") and not name.endswith("imag")},
             "branch_params")
    per_side = {name: {side: capacitance(units, plain, unit_farads) for side, (units, plain) in sides.items()}
                for name, sides in found.items()}
    mean = {name: (sides["p"] + sides["n"]) / 2 for name, sides in per_side.items()}
    return BranchParams(
        c1_pf=mean["c1"] * 1e12, c2_pf=mean["c2"] * 1e12, cf_pf=mean["cf"] * 1e12,
        r_levels=R_LEVELS, r_ohm=tuple(values[f"r_{index}"] for index in range(len(R_LEVELS))),
        s1_levels=S1_LEVELS, s1_ron_ohm=tuple(values[f"ron_{index}"] for index in range(len(S1_LEVELS))),
        cx_levels=CX_LEVELS, cx_pf=tuple(values[f"cx_{index}"] * 1e12 for index in range(len(CX_LEVELS))),
        c1_path_pf=(values["c1_path_real"] * 1e12, values["c1_path_imag"] * 1e12),
        c2_path_pf=(values["c2_path_real"] * 1e12, values["c2_path_imag"] * 1e12),
    )


def main():
    try:
        folder, header, netlist = environment()
        params = branch_params(folder, header, netlist)
    except (SimulationError, ValueError, OSError) as error:
        print(f"branch_params: {error}", file=sys.stderr)
        return 1
    for name in ("c1_pf", "c2_pf", "cf_pf"):
        print(f"{name} = {getattr(params, name):.5f}")
    for name in ("c1_path_pf", "c2_path_pf"):
        real, imaginary = getattr(params, name)
        print(f"{name} = {real:.5f} {imaginary:+.3e}j")
    for name, levels, values in (("r_ohm", params.r_levels, params.r_ohm),
                                 ("s1_ron_ohm", params.s1_levels, params.s1_ron_ohm),
                                 ("cx_pf", params.cx_levels, params.cx_pf)):
        for level, value in zip(levels, values):
            print(f"{name} at {level:g} V = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
