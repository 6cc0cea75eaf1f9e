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
PUMP_LEVELS = INPUT_LEVELS[::2]
HOLD_NS = 250.0
SETTLE_NS = 46.3  # settle_ns of the clock generator at tt, for a call without it
SWITCH_LEVEL = 0.25
READ_MARGIN_NS = 0.5
STEP_NS = 0.2
EDGE_NS = 0.4
BIAS_STEP = 0.01  # V, the shift whose share one cycle keeps gives the refresh
BIAS_MARGIN = 0.002  # V, beyond the stored bias range in the hold runs
HOLD_SIGNALS = ("out", "g", "inp", "phi2d")
PUMP_SIGNALS = ("out", "gate", "reference")
GAIN_LEVELS = {0.28: "dc_gain_028_db", 0.48: "dc_gain_048_db", 0.68: "dc_gain_068_db"}
LOOP_FIGURES = ("unity_gain_mhz", "reset_crossover_mhz", "input_cap_pf", "noise_density_nv", "gm1_ms",
                "noise_factor")
SLEW_FIGURES = ("slew_rise_v_us", "slew_fall_v_us")
GAP_FIGURES = ("gap_phi1_phi2_ns", "gap_phi1_phi2d_ns", "gap_phi2d_phi1_ns")


@dataclass(frozen=True)
class OpampParams:
    bias_shifts: tuple  # V, pull-up gate above its reset operating point as each hold run starts
    settled_vout: tuple  # one tuple of levels for each bias shift
    settled_vd: tuple
    end_vout: tuple
    end_vd: tuple
    refresh: float  # share of a pull-up bias shift that one cycle keeps
    pump_vout: tuple  # held output of one cycle from the reset operating point
    pump_bias: tuple  # pull-up bias shift at the end of the next reset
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
    period_ns: float
    edges_ns: dict  # every phase edge of a cycle at half supply, against phi1 falling
    gaps_ns: dict


# PHASES AND BIAS

def bench_edges(text, phase):
    """The edges of one phase source of the bench as (start in s, level), one for each change of its PWL."""
    found = re.search(rf"^V{phase}_edges \S+ \S+ pwl\(([^)]*)\)", text, re.MULTILINE | re.IGNORECASE)
    if found is None:
        raise SimulationError(f"benches/opamp_alone.spice: no edge source of {phase}")
    words = found.group(1).split()
    points = list(zip(words[::2], words[1::2]))
    edges = [(number(start), level) for (start, before), (_, level) in zip(points, points[1:]) if level != before]
    if len(words) % 2 or not edges:
        raise SimulationError(f"benches/opamp_alone.spice: {phase} has no edge")
    return edges


def with_edges(text, phases):
    """The bench with each phase source rebuilt from (start in s, level) edges, each EDGE_NS long."""
    for phase, edges in phases.items():
        points, level = ["0", "0"], "0"
        for start, new in edges:
            points += [f"{start * 1e9:.4g}n", level, f"{start * 1e9 + EDGE_NS:.4g}n", new]
            level = new
        pattern = rf"^(V{phase}_edges \S+ \S+ pwl\()[^)]*\)"
        text, count = re.subn(pattern, lambda found: found.group(1) + " ".join(points) + ")", text,
                              flags=re.MULTILINE | re.IGNORECASE)
        if count != 1:
            raise SimulationError(f"benches/opamp_alone.spice: no edge source of {phase}")
    return text


def with_bias_shift(text, shift, release):
    """The op-amp's vbp_load pin `shift` above the bench's reference until `release` (s), then on it."""
    text, count = re.subn(r"^(Xdut .*?)\bvbp_load\b", r"\1vbp_shifted", text, count=1,
                          flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise SimulationError("benches/opamp_alone.spice: no vbp_load pin on Xdut")
    edge = f"{release * 1e9:.4g}n {shift:.6g} {release * 1e9 + EDGE_NS:.4g}n 0"
    return text + f"Vbias_shift vbp_shifted vbp_load pwl(0 {shift:.6g} {edge})\n"


def release_time(text):
    """End of the first fall of phi1, when the pull-up's refresh switch has opened."""
    return bench_edges(text, "phi1")[0][0] + EDGE_NS * 1e-9


# HOLD TRANSFER

HOLD_DECK = """* Ciesh op-amp {title}
.include {header}
.include {netlist}
{circuit}
.control
save {saved}
{runs}
.endc
.end
"""

HOLD_RUN = """alter vinput dc = {level}
tran {step}n {stop}n 0 {step}n
wrdata {trace} {vectors}
"""


def bench_text():
    return (ROOT / "benches" / "opamp_alone.spice").read_text()


def hold_circuit():
    """benches/opamp_alone.spice with the hold left open to the end of the transient.

    Only the first edge of each phase source is kept, because the bench's own timing returns to
    reset at 90 ns and phi2d already falls at 89.4 ns. Each edge takes EDGE_NS, near the clock
    generator's own edges, because with the bench's 0.1 ns edges the transient stalled at the
    phase edge at tt on the extraction whatever its gmin. The circuit has none of opamp_loop's
    small-signal elements, which made the transient stall at random corners and levels.
    """
    text = bench_text()
    return with_edges(text, {phase: bench_edges(text, phase)[:1] for phase in ("phi1", "phi2", "phi2d")})


def pump_circuit(clock):
    """The bench's reset, then a hold and a reset with the clock generator's phase edges.

    Each edge is EDGE_NS long and crosses half supply where the clock generator's does, counted
    from the bench's first phi1 fall. Returns the circuit, the start of phi1's next fall, where
    the reset ends, and the start of phi2d's fall, where the hold ends.
    """
    text = bench_text()
    start = bench_edges(text, "phi1")[0][0]
    fall = start + EDGE_NS * 0.5e-9

    def edge(name):
        return fall + clock.edges_ns[name] * 1e-9 - EDGE_NS * 0.5e-9

    # the edge sources add to the phases' DC levels, phi1 high and the others low
    next_fall = fall + (clock.period_ns - EDGE_NS / 2) * 1e-9
    phases = {
        "phi1": [(start, "{-vdd}"), (edge("phi1_rise_ns"), "0"), (next_fall, "{-vdd}")],
        "phi2": [(edge("phi2_rise_ns"), "{vdd}"), (edge("phi2_fall_ns"), "0")],
        "phi2d": [(edge("phi2d_rise_ns"), "{vdd}"), (edge("phi2d_fall_ns"), "0")],
    }
    if any(later[0] <= earlier[0] for edges in phases.values() for earlier, later in zip(edges, edges[1:])):
        raise SimulationError(f"the clock generator's phase edges are out of order: {clock.edges_ns}")
    return with_edges(text, phases), phases["phi1"][2][0], phases["phi2d"][1][0]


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


def read_holds(folder, levels, settle_ns, prefix="hold"):
    """The four hold tuples from the traces of one hold deck, one a level in rising order."""
    rows = []
    for index, level in enumerate(levels):
        try:
            time, traces = read_traces(Path(folder) / f"{prefix}_{index}.trace", HOLD_SIGNALS)
        except RecordError as error:
            raise SimulationError(f"hold at {level} V: {error}") from error
        rows.append(hold_readings(time, traces, settle_ns))
    end_vout, end_vd, settled_vout, settled_vd = (tuple(column) for column in zip(*rows))
    check_rising(settled_vout, "settled held output")
    check_rising(end_vout, "held output at the read instant")
    return settled_vout, settled_vd, end_vout, end_vd


def run_levels(folder, header, netlist, circuit, name, levels, stop_ns, saved, vectors):
    """One deck that runs a transient at each input level and writes NAME_INDEX.trace for each."""
    folder = Path(folder)
    runs = []
    for index, level in enumerate(levels):
        trace = f"{name}_{index}.trace"
        (folder / trace).unlink(missing_ok=True)
        runs.append(HOLD_RUN.format(level=level, step=STEP_NS, stop=f"{stop_ns:.4g}", trace=trace, vectors=vectors))
    deck = HOLD_DECK.format(title=name.replace("_", " "), header=header, netlist=netlist, circuit=circuit,
                            saved=saved, runs="".join(runs))
    run(deck, name, folder)


def hold_transfer(folder, header, netlist, settle_ns=SETTLE_NS, levels=INPUT_LEVELS, shift=0.0, name="opamp_hold"):
    """Held output and op-amp input of a hold at each DC input level, settled and at the read instant.

    The hold starts with the pull-up gate `shift` above its reset operating point. Over the 250 ns
    of the long hold the 1 Mohm bias of the class-AB pull-up leaks a few percent of the charge that
    its gate kept from reset.
    """
    levels = sorted(levels)
    circuit = hold_circuit()
    if shift:
        circuit = with_bias_shift(circuit, shift, release_time(bench_text()))
    run_levels(folder, header, netlist, circuit, name, levels, 50.0 + HOLD_NS, "out g inp phi2d",
               "v(out) v(g) v(inp) v(phi2d)")  # reset ends at 40 ns
    return read_holds(folder, levels, settle_ns, name)


# STORED PULL-UP BIAS

def pump_readings(time, traces, end, held):
    """Held output before phi2d falls, and the pull-up gate at the end of the next reset against its
    level at the reset operating point (the bench's vbp_load at the start)."""
    if end > time[-1] or held < time[0]:
        raise SimulationError(f"the cycle run ends before {end * 1e9:.1f} ns")
    vout = np.interp(held - READ_MARGIN_NS * 1e-9, time, traces["out"])
    bias = np.interp(end, time, traces["gate"]) - traces["reference"][0]
    return float(vout), float(bias)


def read_pumps(folder, levels, name, end, held):
    rows = []
    for index, level in enumerate(levels):
        try:
            time, traces = read_traces(Path(folder) / f"{name}_{index}.trace", PUMP_SIGNALS)
        except RecordError as error:
            raise SimulationError(f"cycle at {level} V: {error}") from error
        rows.append(pump_readings(time, traces, end, held))
    vout, bias = (tuple(column) for column in zip(*rows))
    check_rising(vout, "held output of the cycle runs")
    if not all(math.isfinite(value) for value in bias):
        raise SimulationError(f"pull-up bias after a cycle is not finite: {bias}")
    return vout, bias


def refresh_share(unshifted, shifted, step=BIAS_STEP):
    """The share of a bias shift that one cycle keeps, from cycles that start at 0 and at -step."""
    shares = [(plain - low) / step for plain, low in zip(unshifted, shifted)]
    share = float(np.mean(shares))
    if not all(0 < value < 1 for value in shares):
        raise SimulationError(f"a cycle keeps {shares} of the pull-up bias shift, outside 0 to 1")
    return share


def bias_shifts(pump_bias, refresh, margin=BIAS_MARGIN):
    """Three shifts over the bias that a constant held output settles to, and the reset operating point."""
    settled = np.asarray(pump_bias) / (1 - refresh)
    low, high = min(0.0, settled.min()) - margin, max(0.0, settled.max()) + margin
    return (float(low), float((low + high) / 2), float(high))


def pull_up_bias(folder, header, netlist, clock, levels=PUMP_LEVELS):
    """Refresh share and the bias shift that one cycle leaves, from a reset, a hold and a reset.

    Each cycle starts at the reset operating point or BIAS_STEP below it and holds a DC input level.
    """
    levels = sorted(levels)
    circuit, end, held = pump_circuit(clock)
    release = release_time(bench_text())
    saved, vectors = "out xdut.gate_load vbp_load", "v(out) v(xdut.gate_load) v(vbp_load)"
    stop = end * 1e9 + READ_MARGIN_NS
    run_levels(folder, header, netlist, circuit, "opamp_cycle", levels, stop, saved, vectors)
    vout, bias = read_pumps(folder, levels, "opamp_cycle", end, held)
    run_levels(folder, header, netlist, with_bias_shift(circuit, -BIAS_STEP, release), "opamp_cycle_low",
               levels, stop, saved, vectors)
    _, low = read_pumps(folder, levels, "opamp_cycle_low", end, held)
    return refresh_share(bias, low), vout, bias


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


def opamp_params(folder, header, netlist, clock):
    folder = Path(folder)
    refresh, pump_vout, pump_bias = pull_up_bias(folder, header, netlist, clock)
    shifts = bias_shifts(pump_bias, refresh)
    holds = [hold_transfer(folder, header, netlist, clock.settle_ns, shift=shift, name=f"opamp_hold_{index}")
             for index, shift in enumerate(shifts)]
    settled_vout, settled_vd, end_vout, end_vd = (tuple(column) for column in zip(*holds))

    loop = loop_figures(run(bench_deck("benches/opamp_loop.sp", header, netlist), "opamp_loop", folder))
    slew = figures(run(bench_deck("benches/opamp_slew.sp", header, netlist), "opamp_slew", folder),
                   SLEW_FIGURES, "opamp_slew")
    cc = miller_capacitance(folder, header, netlist)
    return OpampParams(bias_shifts=shifts, settled_vout=settled_vout, settled_vd=settled_vd, end_vout=end_vout,
                       end_vd=end_vd, refresh=refresh, pump_vout=pump_vout, pump_bias=pump_bias,
                       **loop, **slew, cc_pf=cc * 1e12)


# CLOCK

def clock_delays(time, traces, clock_level, switch_level, settle):
    """Delays in ns of the first clock cycle that starts with a falling clk edge after settle.

    The read instant is READ_MARGIN_NS before clk rises through clock_level.
    """
    fall, rise = clock_cycle(time, traces, clock_level, settle)
    phi1_fall = first_after(crossings(time, traces["phi1"], switch_level, False), fall, rise, "phi1 falling")
    phi2d_rise = first_after(crossings(time, traces["phi2d"], switch_level, True), fall, rise, "phi2d rising")
    read_instant = rise - READ_MARGIN_NS * 1e-9
    return {
        "sample_delay_ns": 1e9 * (phi1_fall - fall),
        "transfer_delay_ns": 1e9 * (phi2d_rise - fall),
        "settle_ns": 1e9 * (read_instant - phi2d_rise),
    }


def clock_cycle(time, traces, clock_level, settle):
    """The first falling clk edge after settle and the rising one after it."""
    falls = crossings(time, traces["clk"], clock_level, False)
    rises = crossings(time, traces["clk"], clock_level, True)
    falls = falls[falls > settle]
    if len(falls) == 0:
        raise ValueError("the trace has no falling clock edge after the settling time")
    fall = falls[0]
    later = rises[rises > fall]
    if len(later) == 0:
        raise ValueError("the trace has no rising clock edge after the sampling edge")
    return fall, later[0]


def phase_edges(time, traces, clock_level, settle):
    """The clock period and every phase edge of that cycle at clock_level, in ns from phi1 falling."""
    fall, rise = clock_cycle(time, traces, clock_level, settle)
    rises = crossings(time, traces["clk"], clock_level, True)
    if len(rises) < 2:
        raise ValueError("the trace has fewer than two rising clock edges")
    period = float(np.median(np.diff(rises)))

    def at(name, rising, after):
        return first_after(crossings(time, traces[name], clock_level, rising), after, after + period / 2,
                           f"{name} {'rising' if rising else 'falling'}")

    phi1_fall = at("phi1", False, fall)
    edges = {"phi2_rise_ns": at("phi2", True, fall), "phi2d_rise_ns": at("phi2d", True, fall),
             "phi2d_fall_ns": at("phi2d", False, rise), "phi2_fall_ns": at("phi2", False, rise),
             "phi1_rise_ns": at("phi1", True, rise)}
    return 1e9 * period, {name: 1e9 * (instant - phi1_fall) for name, instant in edges.items()}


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
        period, edges = phase_edges(time, traces, clock_level, settle)
    except (RecordError, ValueError) as error:
        raise SimulationError(f"clockgen: {error}") from error
    return ClockParams(**delays, period_ns=period, edges_ns=edges, gaps_ns={name: gaps[name] for name in GAP_FIGURES})


# COMMAND

def printed_params(opamp, clock):
    """Every parameter as (name, value), tuples numbered by level and dicts under their printed names."""
    rows = []
    for params in (opamp, clock):
        for name, value in vars(params).items():
            if isinstance(value, tuple) and value and isinstance(value[0], tuple):
                rows += [(f"{name}_{shift}_{index}", item) for shift, curve in enumerate(value)
                         for index, item in enumerate(curve)]
            elif isinstance(value, tuple):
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
        opamp = opamp_params(folder, header, netlist, clock)
    except (SimulationError, OSError, ValueError) as error:
        print(f"opamp_params: {error}", file=sys.stderr)
        return 1

    report("opamp_params", printed_params(opamp, clock), ".8g")
    return 0


if __name__ == "__main__":
    sys.exit(main())
