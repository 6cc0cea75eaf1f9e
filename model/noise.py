"""Input-referred differential noise of the S/H, estimated from .noise of each phase.

ngspice has no periodic noise analysis and its devices are silent in transient, so each phase is
held static and its noise integrated:

* reset (clk high): the charge frozen on each virtual-ground island when phi1 opens, referred to
  the input through the charge that one volt of differential input leaves on the islands (C1).
  It holds the R noise sampled on C1, the C2 reset switches, the reset switch across Cf and the
  op-amp noise sampled on C1 and on every other capacitance of the island;
* hold (clk low): the output noise at the end of the transfer phase, with the op-amp noise through
  1/beta, the C2 switches in series with C2, and the x-node noise that cancels differentially.

The two are uncorrelated, because the hold ends about 50 ns after the reset noise was sampled.

An island's charge changes only through the channels of the switches that reset it. Each such
channel is cut at its island end by a zero-volt source, and the current through the cuts is
integrated on a 1 pF capacitor. The frozen charge then counts every capacitance on the island in
the simulated netlist (gates, wiring, junctions of the switches that stay off) without a list of
them. The cut switch's own island-side terminal charge stays outside the cut.
"""

import re
import sys

from layout.netlist import logical_lines
from layout.parallel import MOS_MODELS
from model.spice import ROOT, environment, prepare, run

HOLD_OUTPUT = 0.48
BAND = "dec 20 10k 10G"

# virtual-ground islands, by cell: the integrator's net and the island's nets
# In phi2 gp joins top_p (the p-side C2), and the op-amp's rst and inn ports are gp.
ISLANDS = {
    "branch": [("island_charge_p", ("gp", "top_p")), ("island_charge_n", ("gn", "top_n"))],
    "opamp": [("island_charge", ("rst", "inn"))],
}

# charge of the p islands less the n islands, on the 1 pF integrators
CHARGE = """Echarge_p1 sum1 0 xbranch.island_charge_p 0 1
Echarge_p2 sum2 sum1 xopamp_p.island_charge 0 1
Echarge_n1 sum3 sum2 0 xbranch.island_charge_n 1
Echarge_n2 charge sum3 0 xopamp_n.island_charge 1
"""

INTEGRATOR = """Cint_{net} {net} 0 1p
* a conductance, not a resistor, so that the DC path makes no noise
Gint_{net} {net} 0 {net} 0 1e-9
"""

DECK = """* Ciesh {phase}-phase noise
.include {header}
.include {netlist}
.include {root}/circuits/ciesh.spice
.include {root}/benches/static_phase.spice
{charge}
.control
op
{analysis}
.endc
.end
"""

RESET = """alter vinp ac = 1
ac lin 1 10k 10k
let gain = mag(v(charge))
echo "charge_gain $&gain"
noise v(charge) vinp {band}
let total = onoise_total
echo "noise_total reset $&total"
"""

HOLD = """alter vclock dc = 0
op
let offset = {level} - v(vref)
alter vset_p dc = $&offset
alter vset_n dc = $&offset
alter vinp ac = 1
noise v(outp,outn) vinp {band}
let total = onoise_total
echo "noise_total hold $&total"
"""


def cut_islands(text, cell, islands):
    """Cut every MOS channel that leaves an island of `cell` and integrate the current through the cuts."""
    lines = logical_lines(text)
    output = []
    inside = False
    found = False
    cuts = {net: 0 for net, _ in islands}
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside = found = True
        elif keyword.startswith(".ends") and inside:
            for net, _ in islands:
                output.append(INTEGRATOR.format(net=net).rstrip())
            inside = False
        elif inside and keyword.startswith("x") and any(w.lower() in MOS_MODELS for w in words[5:6]):
            for net, nets in islands:
                members = {name.lower() for name in nets}
                drain_in = words[1].lower() in members
                source_in = words[3].lower() in members
                if drain_in != source_in:
                    end = 1 if drain_in else 3
                    cuts[net] += 1
                    cut = f"{net}_cut{cuts[net]}"
                    island = words[end]
                    words[end] = cut
                    output.append(f"Vcut_{cut} {island} {cut} 0")
                    output.append(f"Fcut_{cut} 0 {net} Vcut_{cut} 1")
                    line = " ".join(words)
                    break
        output.append(line)
    if not found:
        raise RuntimeError(f"no subcircuit {cell} in the netlist")
    missing = [net for net, count in cuts.items() if count == 0]
    if missing:
        raise RuntimeError(f"{cell}: no switch resets the island of {', '.join(missing)}")
    return "\n".join(output) + "\n"


def run_deck(text, name, folder, pattern):
    printed = run(text, name, folder)
    values = {}
    for key in pattern:
        found = re.findall(rf"^{key} (\S+)$", printed, re.MULTILINE)
        if len(found) != 1:
            raise RuntimeError(f"{name} failed, see {folder}/{name}.log")
        value = float(found[0])
        if not value > 0:
            raise RuntimeError(f"{name}: {key} is {value}")
        values[key] = value
    return values


def cut_netlist(folder, netlist):
    """The netlist with every island of ISLANDS cut, written beside the decks."""
    text = netlist.read_text()
    for cell, islands in ISLANDS.items():
        text = cut_islands(text, cell, islands)
    cut = folder / "cells_cut.spice"
    cut.write_text(text)
    return cut


def reset_noise(folder, header, netlist, band=BAND):
    deck = DECK.format(phase="reset", header=header, netlist=cut_netlist(folder, netlist), root=ROOT, charge=CHARGE,
                       analysis=RESET.format(band=band))
    values = run_deck(deck, "noise_reset", folder, ["charge_gain", "noise_total reset"])
    return values["noise_total reset"] / values["charge_gain"]


def hold_noise(folder, header, netlist, band=BAND):
    deck = DECK.format(phase="hold", header=header, netlist=netlist, root=ROOT, charge="",
                       analysis=HOLD.format(level=HOLD_OUTPUT, band=band))
    return run_deck(deck, "noise_hold", folder, ["noise_total hold"])["noise_total hold"]


def main():
    try:
        folder, header, netlist = environment()
        prepare(folder, header)
        reset = reset_noise(folder, header, netlist)
        hold = hold_noise(folder, header, netlist)
    except (RuntimeError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    # the S/H gain C1/Cf is 1, so the output noise of the hold phase is also its input noise
    total = (reset ** 2 + hold ** 2) ** 0.5
    print(f"noise_reset_uvrms = {reset * 1e6:.2f}")
    print(f"noise_hold_uvrms = {hold * 1e6:.2f}")
    print(f"noise_uvrms = {total * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
