"""Op-amp and clock parameters of the model, from block simulations at the corner that signoff hands over."""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from layout.netlist import number, ports, read
from measure.gaps import clock_gaps, crossings, first_after, read_traces
from measure.records import RecordError, read_records, scalar
from model.capacitors import mim_capacitance, subcircuit_capacitors
from model.spice import ROOT, SimulationError, bench_deck, environment, figures, prepare, report, run

INPUT_LEVELS = (0.08, 0.13, 0.18, 0.23, 0.28, 0.33, 0.38, 0.43, 0.48, 0.53)
HOLD_NS = 250.0
SETTLE_NS = 46.3  # settle_ns of the clock generator at tt, for a call without it
SWITCH_LEVEL = 0.25
READ_MARGIN_NS = 0.5
STEP_NS = 0.2
EDGE_NS = 0.4
HOLD_SIGNALS = ("out", "g", "inp", "phi2d")
GAIN_LEVELS = {0.28: "dc_gain_028_db", 0.48: "dc_gain_048_db", 0.68: "dc_gain_068_db"}
LOOP_FIGURES = ("unity_gain_mhz", "reset_crossover_mhz", "input_cap_pf", "noise_density_nv", "gm1_ms",
                "noise_factor")
SLEW_FIGURES = ("slew_rise_v_us", "slew_fall_v_us")
GAP_FIGURES = ("gap_phi1_phi2_ns", "gap_phi1_phi2d_ns", "gap_phi2d_phi1_ns")


@dataclass(frozen=True)
class OpampParams:
    settled_vout: tuple
    settled_vd: tuple
    end_vout: tuple
    end_vd: tuple
    dc_gain_db: dict
    unity_gain_mhz: float
    reset_crossover_mhz: float
    input_cap_pf: float
    noise_density_nv: float
    gm1_ms: float
    noise_factor: float
    slew_rise_v_us: float
    slew_fall_v_us: float
    cc_pf: float


@dataclass(frozen=True)
class ClockParams:
    sample_delay_ns: float
    transfer_delay_ns: float
    settle_ns: float
    gaps_ns: dict


# HOLD TRANSFER

HOLD_DECK = """* Ciesh op-amp hold transfer over the output swing
.include {header}
.include {netlist}
{circuit}
.control
save out g inp phi2d
{runs}
.endc
.end
"""

HOLD_RUN = """alter vinput dc = {level}
tran {step}n {stop}n 0 {step}n
wrdata hold_{index}.trace v(out) v(g) v(inp) v(phi2d)
"""


def hold_circuit():
    """benches/opamp_alone.spice with the hold left open to the end of the transient.

    Only the first edge of each phase source is kept, because the bench's own timing returns to
    reset at 90 ns and phi2d already falls at 89.4 ns. Each edge takes EDGE_NS, near the clock
    generator's own edges, because with the bench's 0.1 ns edges the transient stalled at the
    phase edge at tt on the extraction whatever its gmin. The circuit has none of opamp_loop's
    small-signal elements, which made the transient stall at random corners and levels.
    """
    text = (ROOT / "benches" / "opamp_alone.spice").read_text()
    for phase in ("phi1", "phi2", "phi2d"):
        pattern = rf"^(V{phase}_edges \S+ \S+ pwl\()([^)]*)\)"
        found = re.search(pattern, text, re.MULTILINE | re.IGNORECASE)
        if found is None:
            raise SimulationError(f"benches/opamp_alone.spice: no edge source of {phase}")
        points = found.group(2).split()
        if len(points) < 6:
            raise SimulationError(f"benches/opamp_alone.spice: {phase} has no edge")
        start = number(points[2])
        points[4] = f"{(start * 1e9 + EDGE_NS):.4g}n"
        text = text[:found.start()] + found.group(1) + " ".join(points[:6]) + ")" + text[found.end():]
    return text


def hold_readings(time, traces, settle_ns, hold_ns=HOLD_NS):
    """vout and vd = v(inp) - v(g) at the read instant and at the end of the hold.

    Both instants count from phi2d rising through the switch level, as S1 closes.
    """
    edges = crossings(time, traces["phi2d"], SWITCH_LEVEL, True)
    if len(edges) == 0:
        raise SimulationError("phi2d never rises in the hold run")
    start = edges[0]
    readings = []
    for delay in (settle_ns, hold_ns):
        instant = start + delay * 1e-9
        if instant > time[-1]:
            raise SimulationError(f"the hold run ends before {instant * 1e9:.1f} ns")
        vout = np.interp(instant, time, traces["out"])
        vd = np.interp(instant, time, traces["inp"] - traces["g"])
        readings += [float(vout), float(vd)]
    return readings


def check_rising(values, what):
    values = list(values)
    if not all(math.isfinite(value) for value in values):
        raise SimulationError(f"{what} is not finite: {values}")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise SimulationError(f"{what} does not rise: {values}")


def read_holds(folder, levels, settle_ns):
    """The four hold tuples from the traces of hold_transfer's deck, one a level in rising order."""
    rows = []
    for index, level in enumerate(levels):
        try:
            time, traces = read_traces(Path(folder) / f"hold_{index}.trace", HOLD_SIGNALS)
        except RecordError as error:
            raise SimulationError(f"hold at {level} V: {error}") from error
        rows.append(hold_readings(time, traces, settle_ns))
    end_vout, end_vd, settled_vout, settled_vd = (tuple(column) for column in zip(*rows))
    check_rising(settled_vout, "settled held output")
    check_rising(end_vout, "held output at the read instant")
    return settled_vout, settled_vd, end_vout, end_vd


def hold_transfer(folder, header, netlist, settle_ns=SETTLE_NS, levels=INPUT_LEVELS):
    """Held output and op-amp input of a hold at each DC input level, settled and at the read instant.

    Over the 250 ns of the long hold the 1 Mohm bias of the class-AB pull-up leaks a few percent
    of the charge that its gate kept from reset.
    """
    folder = Path(folder)
    levels = sorted(levels)
    stop = 50.0 + HOLD_NS  # reset ends at 40 ns
    runs = []
    for index, level in enumerate(levels):
        (folder / f"hold_{index}.trace").unlink(missing_ok=True)
        runs.append(HOLD_RUN.format(level=level, step=STEP_NS, stop=stop, index=index))
    deck = HOLD_DECK.format(header=header, netlist=netlist, circuit=hold_circuit(), runs="".join(runs))
    run(deck, "opamp_hold", folder)
    return read_holds(folder, levels, settle_ns)


# MILLER CAPACITANCE

def miller_capacitors(path, cell="opamp", output="out"):
    """MIM devices and wiring between the output and the nets that join the nulling resistor.

    A net qualifies when it is an end of an rppd, is no port of the cell (the supplies are ends of
    the degeneration resistors) and has a MIM to the output. Returns the MIM sizes as (w, l) in m,
    the wiring in F and the nets found.
    """
    try:
        devices = read(path, cell)
        outside = {port.lower() for port in ports(path, cell)}
    except ValueError as error:
        raise SimulationError(str(error)) from error
    ends = {node.lower() for device in devices.values() if device.model == "rppd" for node in device.nodes[:2]}
    mims = [device for device in devices.values() if device.model == "cap_cmim"]

    nets = set()
    for device in mims:
        plates = [node.lower() for node in device.nodes[:2]]
        if output in plates:
            other = plates[1 - plates.index(output)]
            if other in ends and other not in outside:
                nets.add(other)
    if not nets:
        raise SimulationError(f"{path}: no MIM from {output} to the nulling resistor in {cell}")

    def between(first, second):
        return (first == output and second in nets) or (second == output and first in nets)

    sizes = [(device.params["w"], device.params["l"]) for device in mims
             if between(*(node.lower() for node in device.nodes[:2]))]
    wiring = 0.0
    for first, second, value in subcircuit_capacitors(path, cell):
        if between(first, second):
            wiring += value
    return sizes, wiring, sorted(nets)


def miller_capacitance(folder, header, netlist):
    sizes, wiring, _ = miller_capacitors(netlist)
    unit = mim_capacitance(folder, header, sizes)
    return sum(unit[size] for size in sizes) + wiring


# OP-AMP

def loop_figures(printed):
    """The opamp_loop bench's figures, with its three DC gains gathered by output level."""
    values = figures(printed, list(GAIN_LEVELS.values()) + list(LOOP_FIGURES), "opamp_loop")
    loop = {name: values[name] for name in LOOP_FIGURES}
    loop["dc_gain_db"] = {level: values[name] for level, name in GAIN_LEVELS.items()}
    return loop


def opamp_params(folder, header, netlist, settle_ns=SETTLE_NS):
    folder = Path(folder)
    settled_vout, settled_vd, end_vout, end_vd = hold_transfer(folder, header, netlist, settle_ns)

    loop = loop_figures(run(bench_deck("benches/opamp_loop.sp", header, netlist), "opamp_loop", folder))
    slew = figures(run(bench_deck("benches/opamp_slew.sp", header, netlist), "opamp_slew", folder),
                   SLEW_FIGURES, "opamp_slew")
    cc = miller_capacitance(folder, header, netlist)
    return OpampParams(settled_vout=settled_vout, settled_vd=settled_vd, end_vout=end_vout, end_vd=end_vd,
                       **loop, **slew, cc_pf=cc * 1e12)


# CLOCK

def clock_delays(time, traces, clock_level, switch_level, settle):
    """Delays in ns of the first clock cycle that starts with a falling clk edge after settle.

    The read instant is READ_MARGIN_NS before clk rises through clock_level.
    """
    falls = crossings(time, traces["clk"], clock_level, False)
    rises = crossings(time, traces["clk"], clock_level, True)
    falls = falls[falls > settle]
    if len(falls) == 0:
        raise ValueError("the trace has no falling clock edge after the settling time")
    fall = falls[0]
    later = rises[rises > fall]
    if len(later) == 0:
        raise ValueError("the trace has no rising clock edge after the sampling edge")
    rise = later[0]

    phi1_fall = first_after(crossings(time, traces["phi1"], switch_level, False), fall, rise, "phi1 falling")
    phi2d_rise = first_after(crossings(time, traces["phi2d"], switch_level, True), fall, rise, "phi2d rising")
    read_instant = rise - READ_MARGIN_NS * 1e-9
    return {
        "sample_delay_ns": 1e9 * (phi1_fall - fall),
        "transfer_delay_ns": 1e9 * (phi2d_rise - fall),
        "settle_ns": 1e9 * (read_instant - phi2d_rise),
    }


def clock_params(folder, header, netlist):
    folder = Path(folder)
    for name in ("clock.levels", "clock.trace"):
        (folder / name).unlink(missing_ok=True)
    run(bench_deck("benches/clockgen.sp", header, netlist), "clockgen", folder)
    try:
        levels = read_records(folder / "clock.levels")
        time, traces = read_traces(folder / "clock.trace")
        clock_level, switch_level = scalar(levels, "clock_level"), scalar(levels, "switch_level")
        settle = scalar(levels, "settle")
        gaps = clock_gaps(time, traces, clock_level, switch_level, settle)
        delays = clock_delays(time, traces, clock_level, switch_level, settle)
    except (RecordError, ValueError) as error:
        raise SimulationError(f"clockgen: {error}") from error
    return ClockParams(**delays, gaps_ns={name: gaps[name] for name in GAP_FIGURES})


# COMMAND

def printed_params(opamp, clock):
    """Every parameter as (name, value), tuples numbered by level and dicts under their printed names."""
    rows = []
    for params in (opamp, clock):
        for name, value in vars(params).items():
            if isinstance(value, tuple):
                rows += [(f"{name}_{index}", item) for index, item in enumerate(value)]
            elif name == "dc_gain_db":
                rows += [(GAIN_LEVELS[level], item) for level, item in value.items()]
            elif isinstance(value, dict):
                rows += list(value.items())
            else:
                rows.append((name, value))
    return rows


def main():
    try:
        folder, header, netlist = environment()
        prepare(folder, header)
        clock = clock_params(folder, header, netlist)
        opamp = opamp_params(folder, header, netlist, clock.settle_ns)
    except (SimulationError, OSError, ValueError) as error:
        print(f"opamp_params: {error}", file=sys.stderr)
        return 1

    report("opamp_params", printed_params(opamp, clock), ".8g")
    return 0


if __name__ == "__main__":
    sys.exit(main())
