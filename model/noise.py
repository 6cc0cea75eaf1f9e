"""Input-referred differential noise of the S/H, estimated from .noise of each phase.

ngspice has no periodic noise analysis and its devices are silent in transient, so each phase is
held static and its noise integrated from 10 kHz to 10 GHz:

* reset (clk high): the charge frozen on each virtual-ground island when phi1 opens, referred to
  the input through the charge that one volt of differential input leaves on the islands (C1).
  It holds the R noise sampled on C1, the C2 reset switches, the reset switch across Cf and the
  op-amp noise sampled on C1 and on every other capacitance of the island;
* hold (clk low): the output noise at the end of the transfer phase, with the op-amp noise through
  1/beta, the C2 switches in series with C2, and the x-node noise that cancels differentially.

An island's charge changes only through the channels of the switches that reset it. Each such
channel is cut at its island end by a zero-volt source, and the current through the cuts is
integrated on a 1 pF capacitor. The frozen charge then counts every capacitance on the island in
the simulated netlist (gates, wiring, junctions of the switches that stay off) without a list of
them. The cut switch's own island-side terminal charge stays outside the cut.

Leakage into the open island in hold. The junctions and gates on a floating island carry shot
noise, a white current of one-sided density S_I = 2 q I for a leakage current I. On the island's
capacitance C, seen at the output through a gain G, it makes the static spectrum

    S_out(f) = G^2 S_I / (2 pi f C)^2 = A / f^2,

whose integral from f1 = 10 kHz is A / f1. The island floats only from the opening of phi1 to the
read instant at the end of hold, a window of length T. The charge that enters in the window is
Q = integral of i(t) over T, and with the two-sided density q I of the current and the window's
|H(f)|^2 = (sin(pi f T) / (pi f))^2, whose integral over all f is T,

    var Q = q I integral |H(f)|^2 df = q I T,

which is also the variance of a Poisson count of I T / q electrons. (2 q I T would apply the
one-sided density to the two-sided integral.) At the output this is G^2 q I T / C^2 = 2 pi^2 A T,
so neither I nor C is needed: A is fitted to the hold spectrum itself as A / f^2 + F / f + W over
the lowest frequencies (F the op-amp's flicker noise), A / f1 is taken out of the hold's integral
and 2 pi^2 A T put in. The static variance is about 1 / (2 pi^2 f1 T) = 100 times the windowed one.

Which way the approximations err:

* Static phases. Each phase is integrated as if it lasted for ever. The reset lasts about 48 ns,
  several closed-loop time constants, so its wide-band noise is sampled near its stationary
  value; noise slower than a period is counted in full in both phases.
* Reset and hold are added as uncorrelated. The reset stores the op-amp's low-frequency noise on
  C1 and the hold subtracts it about 50 ns later, so the op-amp's flicker and other noise below a
  few MHz largely cancels. Adding them overstates the total.
* The reset term integrates the cut currents from 10 kHz. Leakage that leaves the island through
  a path that is not cut (the bulk junctions of a switch inside the island, the op-amp's gate)
  returns through the cuts as a white current and shows as a 1/f^2 part of the frozen charge,
  although the loop holds the island's real charge. It is kept, and overstates the reset term.
* The window is taken as half the 100 ns period, from clk falling to clk rising, which is a
  little longer than from phi1 opening to the read instant, so it overstates the leakage share.
"""

import math
import re
import sys

import numpy

from layout.netlist import logical_lines
from layout.parallel import MOS_MODELS
from measure.curves import read_noise
from measure.records import RecordError
from model.spice import ROOT, environment, prepare, run

HOLD_OUTPUT = 0.48
BAND = "dec 20 10k 10G"
HOLD_WINDOW = 50e-9  # s, half the 10 MS/s period
LEAKAGE_FIT_TOP = 2e5  # Hz, top of the A / f^2 + F / f + W fit
LEAKAGE_FIT_ERROR = 0.02  # worst relative misfit in the fit band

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

# the density sits in the plot before the totals
HOLD_SPECTRUM = """setplot previous
wrdata noise_hold.data onoise_spectrum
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


def leakage_fit(frequency, power, top=LEAKAGE_FIT_TOP):
    """A, F and W of power = A / f^2 + F / f + W below `top`, fitted in relative error."""
    band = frequency <= top
    if band.sum() < 6:
        raise RuntimeError(f"only {band.sum()} points below {top:g} Hz for the leakage fit")
    basis = numpy.vstack([frequency[band] ** -2, frequency[band] ** -1, numpy.ones(band.sum())]).T
    weight = 1 / power[band]
    coefficients = numpy.linalg.lstsq(basis * weight[:, None], power[band] * weight, rcond=None)[0]
    misfit = numpy.max(numpy.abs(basis @ coefficients * weight - 1))
    if misfit > LEAKAGE_FIT_ERROR:
        raise RuntimeError(f"the hold spectrum is not A / f^2 + F / f + W below {top:g} Hz "
                           f"(misfit {misfit:.1%})")
    return tuple(coefficients)


def windowed_hold(total, frequency, power, window=HOLD_WINDOW):
    """The hold's static integral `total` with its 1/f^2 leakage share moved to the window.

    Returns the corrected hold noise and the leakage share before and after, all in V rms.
    """
    # A fit that finds no 1/f^2 part leaves the static integral as it is.
    coefficient = max(leakage_fit(frequency, power)[0], 0.0)
    static = coefficient * (1 / frequency[0] - 1 / frequency[-1])
    windowed = 2 * math.pi ** 2 * coefficient * window
    if not static < total ** 2:
        raise RuntimeError(f"the 1/f^2 share ({math.sqrt(static):.3g} V) exceeds the hold's integral "
                           f"({total:.3g} V)")
    return math.sqrt(total ** 2 - static + windowed), math.sqrt(static), math.sqrt(windowed)


def hold_noise(folder, header, netlist, band=BAND):
    deck = DECK.format(phase="hold", header=header, netlist=netlist, root=ROOT, charge="",
                       analysis=HOLD.format(level=HOLD_OUTPUT, band=band) + HOLD_SPECTRUM)
    total = run_deck(deck, "noise_hold", folder, ["noise_total hold"])["noise_total hold"]
    frequency, density = read_noise(folder / "noise_hold.data")
    return windowed_hold(total, frequency, density ** 2)


def main():
    try:
        folder, header, netlist = environment()
        prepare(folder, header)
        reset = reset_noise(folder, header, netlist)
        hold, leakage_static, leakage_window = hold_noise(folder, header, netlist)
    except (RuntimeError, RecordError, ValueError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    # the S/H gain C1/Cf is 1, so the output noise of the hold phase is also its input noise
    total = (reset ** 2 + hold ** 2) ** 0.5
    print(f"noise_reset_uvrms = {reset * 1e6:.2f}")
    print(f"noise_hold_uvrms = {hold * 1e6:.2f}")
    print(f"noise_leakage_static_uvrms = {leakage_static * 1e6:.2f}")
    print(f"noise_leakage_window_uvrms = {leakage_window * 1e6:.2f}")
    print(f"noise_uvrms = {total * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
