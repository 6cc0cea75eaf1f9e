import os
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model import opamp_params
from model.capacitors import mim_capacitance
from model.spice import ROOT, SimulationError, bench_deck, prepare
from test_charge import clock
from test_gaps import FALL, RISE, clock_trace

CASES = Path(__file__).parent / "cases"


# DECKS

def test_bench_deck_keeps_one_title_and_the_bench_text():
    deck = bench_deck("benches/opamp_loop.sp", Path("/run/header.spice"), Path("/run/cells.spice"))
    lines = deck.splitlines()
    bench = (ROOT / "benches" / "opamp_loop.sp").read_text().splitlines()
    assert lines[:3] == [bench[0], ".include /run/header.spice", ".include /run/cells.spice"]
    assert lines[3:] == bench[1:]
    assert sum(line.startswith("* Ciesh") for line in lines) == 1


def test_hold_circuit_keeps_only_the_start_of_the_hold():
    text = opamp_params.hold_circuit()
    assert "Vphi1_edges phi1_source phi1_level pwl(0 0 40n 0 40.4n {-vdd})" in text
    assert "Vphi2_edges phi2_source phi2_level pwl(0 0 40.4n 0 40.8n {vdd})" in text
    assert "Vphi2d_edges phi2d_source phi2d_level pwl(0 0 41.4n 0 41.8n {vdd})" in text
    assert "89.4n" not in text and "90.5n" not in text
    assert "Xdut inp forward out g vref phi1 phi2 vbp vbp_load vdd vss opamp" in text


def test_cycle_circuit_takes_the_clock_generators_edges():
    # phi1 crosses half supply at 40.2 ns, and every other edge sits where the clock fixture puts it
    text, end, held = opamp_params.pump_circuit(clock())
    phi1 = "pwl(0 0 40n 0 40.4n {-vdd} 91.56n {-vdd} 91.96n 0 140n 0 140.4n {-vdd})"
    assert f"Vphi1_edges phi1_source phi1_level {phi1}" in text
    assert "Vphi2_edges phi2_source phi2_level pwl(0 0 41.6n 0 42n {vdd} 90.02n {vdd} 90.42n 0)" in text
    assert "Vphi2d_edges phi2d_source phi2d_level pwl(0 0 42.74n 0 43.14n {vdd} 89.92n {vdd} 90.32n 0)" in text
    assert end == pytest.approx(140e-9) and held == pytest.approx(89.92e-9)


def test_cycle_circuit_fails_with_edges_out_of_order():
    parts = clock()
    edges = dict(parts.edges_ns, phi2d_fall_ns=1.0)
    with pytest.raises(SimulationError, match="out of order"):
        opamp_params.pump_circuit(replace(parts, edges_ns=edges))


def test_bias_shift_moves_only_the_op_amp_pin_until_the_release():
    text = opamp_params.with_bias_shift(opamp_params.hold_circuit(), -0.01, 40.4e-9)
    assert "Xdut inp forward out g vref phi1 phi2 vbp vbp_shifted vdd vss opamp" in text
    assert "Vbias_shift vbp_shifted vbp_load pwl(0 -0.01 40.4n -0.01 40.8n 0)" in text
    assert "Xreference_load vbp_load vbp_load vdd vdd" in text
    assert opamp_params.release_time(opamp_params.bench_text()) == pytest.approx(40.4e-9)


def test_a_phase_without_edges_fails():
    text = opamp_params.bench_text().replace("Vphi2d_edges", "Vphi2d_steps")
    with pytest.raises(SimulationError, match="phi2d"):
        opamp_params.bench_edges(text, "phi2d")
    with pytest.raises(SimulationError, match="phi2d"):
        opamp_params.with_edges(text, {"phi2d": [(41.4e-9, "{vdd}")]})


def test_hold_deck_starts_from_its_shift(monkeypatch, tmp_path):
    decks = {}

    def keeps(text, name, folder):
        decks[name] = text
        raise SimulationError("stop")

    monkeypatch.setattr(opamp_params, "run", keeps)
    with pytest.raises(SimulationError):
        opamp_params.hold_transfer(tmp_path, Path("/run/header.spice"), Path("/run/cells.spice"), shift=-0.012,
                                   name="opamp_hold_0")
    assert "Vbias_shift vbp_shifted vbp_load pwl(0 -0.012 40.4n -0.012 40.8n 0)" in decks["opamp_hold_0"]
    assert "wrdata opamp_hold_0_9.trace" in decks["opamp_hold_0"]


# STORED PULL-UP BIAS

def pump_trace(out_level, gate_end, reference=0.67):
    time = np.arange(0.0, 140.0e-9, 0.1e-9)
    out = np.where(time < 40e-9, 0.21, out_level)
    gate = np.interp(time, [0.0, 139e-9], [reference + 0.01, gate_end])
    return time, {"out": out, "gate": gate, "reference": np.full_like(time, reference)}


def write_pump(path, time, traces):
    rows = [" ".join(f"{instant:.10e} {traces[name][k]:.10e}" for name in opamp_params.PUMP_SIGNALS)
            for k, instant in enumerate(time)]
    path.write_text("\n".join(rows) + "\n")


def test_cycle_readings_against_the_reference_at_the_start():
    time, traces = pump_trace(0.48, 0.665)
    vout, bias = opamp_params.pump_readings(time, traces, 139e-9, 89.4e-9)
    assert vout == pytest.approx(0.48)
    assert bias == pytest.approx(-0.005, abs=1e-9)


def test_cycles_read_in_level_order_and_fail_when_missing_or_garbled(tmp_path):
    for index, (level, gate) in enumerate([(0.3, 0.669), (0.5, 0.667)]):
        write_pump(tmp_path / f"opamp_cycle_{index}.trace", *pump_trace(level, gate))
    vout, bias = opamp_params.read_pumps(tmp_path, [0.08, 0.18], "opamp_cycle", 139e-9, 89.4e-9)
    assert vout == pytest.approx((0.3, 0.5)) and bias == pytest.approx((-0.001, -0.003), abs=1e-9)
    with pytest.raises(SimulationError, match="0.28 V"):
        opamp_params.read_pumps(tmp_path, [0.08, 0.18, 0.28], "opamp_cycle", 139e-9, 89.4e-9)
    (tmp_path / "opamp_cycle_1.trace").write_text((CASES / "hold_trace_garbled.txt").read_text())
    with pytest.raises(SimulationError, match="0.18 V"):
        opamp_params.read_pumps(tmp_path, [0.08, 0.18], "opamp_cycle", 139e-9, 89.4e-9)
    with pytest.raises(SimulationError):
        opamp_params.pump_readings(*pump_trace(0.48, 0.665), 150e-9, 89.4e-9)


def test_refresh_share_is_what_a_cycle_keeps():
    # a cycle from -10 mV ends 7.9 mV lower than one from the operating point
    assert opamp_params.refresh_share((-0.002, -0.004), (-0.0099, -0.0119)) == pytest.approx(0.79)
    for low in ((-0.001, -0.003), (-0.013, -0.015)):
        with pytest.raises(SimulationError):
            opamp_params.refresh_share((-0.002, -0.004), low)


@pytest.mark.parametrize("bias", [(-0.001, -0.002), (-0.002, -0.001)])
def test_bias_shifts_span_the_settled_bias_and_the_operating_point(bias):
    # settled: -5 and -10 mV with a = 0.8
    assert opamp_params.bias_shifts(bias, 0.8) == pytest.approx((-0.012, -0.005, 0.002))
    assert opamp_params.bias_shifts((0.001, 0.002), 0.8) == pytest.approx((-0.002, 0.005, 0.012))


# HOLD READINGS

PHI2D_START = 41.4e-9 + 0.1e-9 * 0.25 / 1.2


def hold_trace(out_start, slope=1e5):
    """Linear traces, so the readings are exact: out rises at slope V/s from phi2d crossing 0.25 V."""
    time = np.arange(0.0, 300.05e-9, 0.1e-9)
    phi2d = np.clip((time - 41.4e-9) / 0.1e-9, 0.0, 1.0) * 1.2
    out = out_start + slope * np.clip(time - PHI2D_START, 0.0, None)
    g = 0.207 + 2e4 * time
    inp = np.full_like(time, 0.21)
    return time, {"out": out, "g": g, "inp": inp, "phi2d": phi2d}


def write_trace(path, time, traces):
    rows = []
    for k, instant in enumerate(time):
        rows.append(" ".join(f"{instant:.10e} {traces[name][k]:.10e}" for name in opamp_params.HOLD_SIGNALS))
    path.write_text("\n".join(rows) + "\n")


def test_hold_readings_count_from_phi2d_rising():
    time, traces = hold_trace(0.3)
    end_vout, end_vd, settled_vout, settled_vd = opamp_params.hold_readings(time, traces, 46.3)
    assert end_vout == pytest.approx(0.3 + 1e5 * 46.3e-9, abs=1e-9)
    assert settled_vout == pytest.approx(0.3 + 1e5 * 250e-9, abs=1e-9)
    assert end_vd == pytest.approx(0.21 - 0.207 - 2e4 * (PHI2D_START + 46.3e-9), abs=1e-9)
    assert settled_vd == pytest.approx(0.21 - 0.207 - 2e4 * (PHI2D_START + 250e-9), abs=1e-9)


def test_hold_readings_fail_past_the_end_of_the_run():
    time, traces = hold_trace(0.3)
    with pytest.raises(SimulationError):
        opamp_params.hold_readings(time, traces, 46.3, hold_ns=300.0)


def test_hold_readings_fail_without_phi2d():
    time, traces = hold_trace(0.3)
    traces["phi2d"] = np.zeros_like(time)
    with pytest.raises(SimulationError):
        opamp_params.hold_readings(time, traces, 46.3)


def write_holds(folder, starts):
    for index, start in enumerate(starts):
        write_trace(folder / f"hold_{index}.trace", *hold_trace(start))


def test_holds_read_in_level_order(tmp_path):
    write_holds(tmp_path, [0.28, 0.48, 0.68])
    settled_vout, settled_vd, end_vout, end_vd = opamp_params.read_holds(tmp_path, [0.08, 0.3, 0.53], 46.3)
    assert settled_vout == pytest.approx([0.305, 0.505, 0.705], abs=1e-6)
    assert end_vout == pytest.approx([0.28463, 0.48463, 0.68463], abs=1e-6)
    assert len(settled_vd) == len(end_vd) == 3


@pytest.mark.parametrize("starts", [[0.48, 0.28, 0.68], [0.28, 0.68, 0.48], [0.28, 0.28, 0.68]])
def test_holds_that_do_not_rise_fail(tmp_path, starts):
    write_holds(tmp_path, starts)
    with pytest.raises(SimulationError, match="does not rise"):
        opamp_params.read_holds(tmp_path, [0.08, 0.3, 0.53], 46.3)


def test_missing_hold_trace_fails(tmp_path):
    write_holds(tmp_path, [0.28, 0.48])
    with pytest.raises(SimulationError, match="0.53 V"):
        opamp_params.read_holds(tmp_path, [0.08, 0.3, 0.53], 46.3)


def test_garbled_hold_trace_fails(tmp_path):
    write_holds(tmp_path, [0.28, 0.48])
    (tmp_path / "hold_1.trace").write_text((CASES / "hold_trace_garbled.txt").read_text())
    with pytest.raises(SimulationError, match="0.3 V"):
        opamp_params.read_holds(tmp_path, [0.08, 0.3], 46.3)


@pytest.mark.parametrize("values", [[0.3, float("nan"), 0.5], [0.3, 0.4, float("inf")]])
def test_levels_that_are_not_finite_fail(values):
    with pytest.raises(SimulationError):
        opamp_params.check_rising(values, "levels")


# BENCH FIGURES

LOOP_LOG = """Note: Simulation executed from .control section
dc_gain_028_db = 50.1587
dc_gain_068_db = 52.7347
dc_gain_048_db = 51.7476
unity_gain_mhz = 74.3266
pm_reset_deg = 61.2
reset_crossover_mhz = 71.7198
input_cap_pf = 0.445557
noise_density_nv = 3.76734
gm1_ms = 7.26479
noise_factor = 6.22028
"""


def test_loop_figures_by_output_level():
    loop = opamp_params.loop_figures(LOOP_LOG)
    assert loop["dc_gain_db"] == {0.28: 50.1587, 0.48: 51.7476, 0.68: 52.7347}
    assert loop["unity_gain_mhz"] == 74.3266
    assert loop["noise_factor"] == 6.22028
    assert set(loop) == {"dc_gain_db", *opamp_params.LOOP_FIGURES}


@pytest.mark.parametrize("old, new", [
    ("unity_gain_mhz = 74.3266\n", "opamp_loop: no unity-gain crossing of the open-loop gain\n"),
    ("input_cap_pf = 0.445557", "input_cap_pf = nan"),
    ("gm1_ms = 7.26479", "gm1_ms = 7.26479 mS"),
    ("dc_gain_048_db = 51.7476", "dc_gain_048_db = 51.7476\ndc_gain_048_db = 51.7"),
])
def test_missing_or_garbled_loop_figure_fails(old, new):
    with pytest.raises(SimulationError):
        opamp_params.loop_figures(LOOP_LOG.replace(old, new))


# MILLER CAPACITANCE

def test_miller_capacitors_of_an_extraction():
    sizes, wiring, nets = opamp_params.miller_capacitors(CASES / "netlist_miller.spice")
    assert nets == ["miller"]
    assert len(sizes) == 2
    assert sum(width * length for width, length in sizes) == pytest.approx((36.5e-6 ** 2) + 30e-6 * 20e-6)
    assert wiring == pytest.approx(25e-15)


def test_miller_capacitors_of_the_schematic():
    sizes, wiring, nets = opamp_params.miller_capacitors(ROOT / "circuits" / "opamp.spice")
    assert nets == ["miller"]
    assert sizes == [(36.5e-6, 36.5e-6)] * 4
    assert wiring == 0.0


def test_miller_capacitors_fail_without_the_cell():
    with pytest.raises(SimulationError):
        opamp_params.miller_capacitors(CASES / "netlist_miller.spice", cell="nocell")


def test_miller_capacitors_fail_without_a_nulling_resistor():
    with pytest.raises(SimulationError):
        opamp_params.miller_capacitors(CASES / "netlist_sizes.spice", cell="block", output="in")


# CLOCK DELAYS

EARLY = (0.3, 1.9, 3.0, 0.2, 1.8)
LATE = (0.6, 2.2, 3.5, 0.2, 1.8)


def expected_delays(delays):
    # clk crosses half supply 0.1 ns into its 0.2 ns edges, at 50.1 and 100.1 ns
    phi1_fall, _, phi2d_rise, _, _ = delays
    return {
        "sample_delay_ns": phi1_fall + FALL - 0.1,
        "transfer_delay_ns": phi2d_rise + RISE - 0.1,
        "settle_ns": 100.1 - 0.5 - (50.0 + phi2d_rise + RISE),
    }


@pytest.mark.parametrize("cycles", [(EARLY, LATE), (LATE, EARLY)])
def test_clock_delays_take_the_first_cycle_after_settling(cycles):
    time, traces = clock_trace(cycles)
    delays = opamp_params.clock_delays(time, traces, 0.6, 0.25, 40e-9)
    expected = expected_delays(cycles[0])
    assert delays == pytest.approx(expected, abs=2e-3)
    assert delays != pytest.approx(expected_delays(cycles[1]), abs=2e-3)


@pytest.mark.parametrize("cycles", [(EARLY, LATE), (LATE, EARLY)])
def test_phase_edges_of_the_first_cycle_from_phi1_falling(cycles):
    # every edge crosses half supply halfway through its 0.2 ns, after clk falls at 50 and rises at 100 ns
    time, traces = clock_trace(cycles)
    period, edges = opamp_params.phase_edges(time, traces, 0.6, 40e-9)
    phi1_fall, phi2_rise, phi2d_rise, phi2d_fall, phi1_rise = cycles[0]
    expected = {"phi2_rise_ns": phi2_rise - phi1_fall, "phi2d_rise_ns": phi2d_rise - phi1_fall,
                "phi2d_fall_ns": 50.0 + phi2d_fall - phi1_fall, "phi2_fall_ns": 50.05 + phi2d_fall - phi1_fall,
                "phi1_rise_ns": 50.0 + phi1_rise - phi1_fall}
    assert period == pytest.approx(100.0, abs=1e-3)
    assert edges == pytest.approx(expected, abs=2e-3)


def test_clock_delays_fail_without_a_cycle_after_settling():
    time, traces = clock_trace((EARLY, LATE))
    with pytest.raises(ValueError):
        opamp_params.clock_delays(time, traces, 0.6, 0.25, 160e-9)


# COMMAND

def test_printed_names_are_unique_and_complete():
    opamp = opamp_params.OpampParams(
        bias_shifts=(-0.012, -0.005, 0.002), settled_vout=((0.3, 0.5),) * 3,
        settled_vd=((2e-3, 3e-3), (2.2e-3, 3.2e-3), (2.4e-3, 3.4e-3)), end_vout=((0.29, 0.49),) * 3,
        end_vd=((2.1e-3, 3.1e-3),) * 3, refresh=0.79, pump_vout=(0.3, 0.5), pump_bias=(-1e-3, -2e-3),
        dc_gain_db={0.28: 50.0, 0.48: 51.0, 0.68: 52.0}, unity_gain_mhz=74.0, reset_crossover_mhz=72.0,
        input_cap_pf=0.45, noise_density_nv=3.8, gm1_ms=7.3, noise_factor=6.2, slew_rise_v_us=56.0,
        slew_fall_v_us=136.0, cc_pf=8.0)
    timing = opamp_params.ClockParams(sample_delay_ns=0.44, transfer_delay_ns=3.2, settle_ns=46.3, period_ns=100.0,
                                      edges_ns=clock().edges_ns,
                                      gaps_ns={"gap_phi1_phi2_ns": 1.6, "gap_phi1_phi2d_ns": 2.7,
                                               "gap_phi2d_phi1_ns": 1.64})
    rows = dict(opamp_params.printed_params(opamp, timing))
    assert len(rows) == len(opamp_params.printed_params(opamp, timing)) == 3 + 24 + 1 + 4 + 3 + 6 + 2 + 1 + 4 + 5 + 3
    assert rows["settled_vd_1_0"] == 2.2e-3
    assert rows["end_vout_2_1"] == 0.49
    assert rows["bias_shifts_0"] == -0.012
    assert rows["refresh"] == 0.79
    assert rows["dc_gain_068_db"] == 52.0
    assert rows["gap_phi1_phi2d_ns"] == 2.7
    assert rows["period_ns"] == 100.0
    assert rows["phi1_rise_ns"] == 51.56
    assert rows["cc_pf"] == 8.0


def test_command_fails_without_sign_off_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert opamp_params.main() == 1
    assert "opamp_params:" in capsys.readouterr().err


# KIT

def test_mim_capacitance_at_tt(tmp_path):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    header = tmp_path / "header.spice"
    header.write_text(f".lib {kit}/cornerMOSlv.lib mos_tt\n.lib {kit}/cornerCAP.lib cap_typ\n.temp 27\n")
    prepare(tmp_path, header)
    sizes = [(36.5e-6, 36.5e-6), (10e-6, 10e-6), (36.5e-6, 36.5e-6)]
    capacitance = mim_capacitance(tmp_path, header, sizes)
    assert set(capacitance) == {(36.5e-6, 36.5e-6), (10e-6, 10e-6)}
    # the kit's cap_cmim is 1.5 fF/um2 at its typical corner
    assert capacitance[36.5e-6, 36.5e-6] == pytest.approx(1.5e-15 * 36.5 ** 2, rel=0.05)
    assert capacitance[10e-6, 10e-6] == pytest.approx(1.5e-15 * 100, rel=0.1)


# TRANSIENTS

SMALL_SIGNAL = ("Lpath", "Vset", "Rdamp", "Vfirst", "Cfirst", "Iinject", "Vkt")


def test_transients_carry_no_small_signal_elements():
    hold = opamp_params.hold_circuit()
    slew = bench_deck("benches/opamp_slew.sp", Path("/run/header.spice"), Path("/run/cells.spice"))
    for text in (hold, slew):
        names = {line.split()[0] for line in text.splitlines() if line.strip() and line[0].isalpha()}
        assert not names & set(SMALL_SIGNAL)
        assert "opamp_small_signal" not in text
        assert "lpath" not in text.lower()
    assert ".include benches/opamp_small_signal.spice" in (ROOT / "benches" / "opamp_loop.sp").read_text()
    probes = (ROOT / "benches" / "opamp_small_signal.spice").read_text()
    assert all(f"\n{name} " in probes for name in SMALL_SIGNAL)


def test_a_stalled_hold_transient_fails(monkeypatch, tmp_path):
    calls = []

    def stalls(text, name, folder):
        calls.append(name)
        raise SimulationError("stalled")

    monkeypatch.setattr(opamp_params, "run", stalls)
    with pytest.raises(SimulationError):
        opamp_params.hold_transfer(tmp_path, Path("/run/header.spice"), Path("/run/cells.spice"))
    assert calls == ["opamp_hold"]
