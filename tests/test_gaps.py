from pathlib import Path

import numpy as np
import pytest

from measure import gaps
from measure.records import RecordError

CASES = Path(__file__).parent / "cases"
VDD = 1.2
EDGE = 0.2e-9
LEVEL = 0.25


def waveform(time, rises, falls, start_high):
    """Rail-to-rail wave with linear edges of EDGE that begin at the given times."""
    value = np.full_like(time, VDD if start_high else 0.0)
    for begin in sorted([(t, True) for t in rises] + [(t, False) for t in falls]):
        t, rising = begin
        share = np.clip((time - t) / EDGE, 0.0, 1.0)
        after = time >= t
        value[after] = (share if rising else 1.0 - share)[after] * VDD
    return value


def clock_trace(delays):
    """clk falls at 50 and 150 ns and rises at 100 and 200 ns; delays per cycle (ns) give the phase edges.

    Each entry is (phi1 fall, phi2 rise, phi2d rise, phi2d fall, phi1 rise), after its clk edge.
    """
    time = np.arange(0.0, 260e-9, 10e-12)
    clk_falls = [50e-9, 150e-9]
    clk_rises = [100e-9, 200e-9]
    phi1_falls, phi1_rises, phi2_rises, phi2_falls, phi2d_rises, phi2d_falls = [], [], [], [], [], []
    for fall, rise, delay in zip(clk_falls, clk_rises, delays):
        phi1_fall, phi2_rise, phi2d_rise, phi2d_fall, phi1_rise = (1e-9 * d for d in delay)
        phi1_falls.append(fall + phi1_fall)
        phi2_rises.append(fall + phi2_rise)
        phi2d_rises.append(fall + phi2d_rise)
        phi2d_falls.append(rise + phi2d_fall)
        phi2_falls.append(rise + phi2d_fall + 0.05e-9)
        phi1_rises.append(rise + phi1_rise)
    traces = {
        "clk": waveform(time, clk_rises, clk_falls, True),
        "phi1": waveform(time, phi1_rises, phi1_falls, True),
        "phi2": waveform(time, phi2_rises, phi2_falls, False),
        "phi2d": waveform(time, phi2d_rises, phi2d_falls, False),
    }
    return time, traces


def measure(delays, level=LEVEL):
    time, traces = clock_trace(delays)
    return gaps.clock_gaps(time, traces, VDD / 2, level, settle=40e-9)


# A falling edge reaches 0.25 V later than it starts by (1 - 0.25/1.2) EDGE, a rising one by 0.25/1.2 EDGE.
FALL = (1 - LEVEL / VDD) * EDGE * 1e9
RISE = LEVEL / VDD * EDGE * 1e9
CLEAN = (0.3, 1.9, 3.0, 0.2, 1.8)


def test_known_gaps():
    figures = measure([CLEAN, CLEAN])
    assert figures["gap_phi1_phi2_ns"] == pytest.approx(1.6 + RISE - FALL, abs=2e-3)
    assert figures["gap_phi1_phi2d_ns"] == pytest.approx(2.7 + RISE - FALL, abs=2e-3)
    assert figures["gap_phi2d_phi1_ns"] == pytest.approx(1.6 + RISE - FALL, abs=2e-3)
    assert figures["gap_min_ns"] == pytest.approx(figures["gap_phi1_phi2_ns"])


def test_level_sets_where_edges_are_read():
    # read at mid-swing, each gap grows by (0.6 - 0.25)/1.2 of two edges
    low = measure([CLEAN, CLEAN])
    middle = measure([CLEAN, CLEAN], level=VDD / 2)
    assert middle["gap_phi1_phi2_ns"] - low["gap_phi1_phi2_ns"] == pytest.approx(
        2 * (VDD / 2 - LEVEL) / VDD * EDGE * 1e9, abs=2e-3)


def test_overlap_gives_negative_gap():
    # phi2 rises 0.2 ns before phi1 falls, and phi1 rises before phi2d falls
    overlap = (0.5, 0.3, 1.4, 0.6, 0.4)
    figures = measure([overlap, overlap])
    assert figures["gap_phi1_phi2_ns"] == pytest.approx(-0.2 + RISE - FALL, abs=2e-3)
    assert figures["gap_phi2d_phi1_ns"] == pytest.approx(-0.2 + RISE - FALL, abs=2e-3)
    assert figures["gap_min_ns"] < -0.3


def test_doubled_gap_is_doubled():
    short = measure([(0.3, 1.3, 3.0, 0.2, 1.8)] * 2)["gap_phi1_phi2_ns"] - RISE + FALL
    long = measure([(0.3, 2.3, 3.0, 0.2, 1.8)] * 2)["gap_phi1_phi2_ns"] - RISE + FALL
    assert long == pytest.approx(2 * short, abs=2e-3)


@pytest.mark.parametrize("order", [0, 1])
def test_smallest_gap_over_cycles_in_either_order(order):
    wide = (0.3, 2.1, 3.0, 0.2, 2.0)
    narrow = (0.3, 1.2, 2.4, 0.2, 1.1)
    cycles = [wide, narrow] if order == 0 else [narrow, wide]
    figures = measure(cycles)
    assert figures["gap_phi1_phi2_ns"] == pytest.approx(0.9 + RISE - FALL, abs=2e-3)
    assert figures["gap_phi1_phi2d_ns"] == pytest.approx(2.1 + RISE - FALL, abs=2e-3)
    assert figures["gap_phi2d_phi1_ns"] == pytest.approx(0.9 + RISE - FALL, abs=2e-3)


def test_missing_phase_edge_fails():
    time, traces = clock_trace([CLEAN, CLEAN])
    traces["phi2d"] = np.zeros_like(time)
    with pytest.raises(ValueError):
        gaps.clock_gaps(time, traces, VDD / 2, LEVEL, settle=40e-9)


def test_trace_without_clock_edges_fails():
    time, traces = clock_trace([CLEAN, CLEAN])
    with pytest.raises(ValueError):
        gaps.clock_gaps(time, traces, VDD / 2, LEVEL, settle=250e-9)


def write_trace(path, time, traces):
    rows = []
    for k, t in enumerate(time):
        rows.append("".join(f" {t:.10e}  {traces[name][k]:.10e} " for name in gaps.SIGNALS) + "\n")
    path.write_text("".join(rows))


def test_command_prints_figures(tmp_path, capsys):
    trace = tmp_path / "clock.trace"
    write_trace(trace, *clock_trace([CLEAN, CLEAN]))
    assert gaps.main(["gaps", str(CASES / "clock_levels.txt"), str(trace)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"gap_phi1_phi2_ns", "gap_phi1_phi2d_ns", "gap_phi2d_phi1_ns", "gap_min_ns"}
    assert float(printed["gap_phi1_phi2_ns"]) == pytest.approx(1.6 + RISE - FALL, abs=2e-3)


@pytest.mark.parametrize("levels, trace", [
    ("clock_levels.txt", "clock_trace_garbled.txt"),
    ("clock_levels.txt", "no_such_trace.txt"),
    ("record_garbled.txt", "clock_trace_garbled.txt"),
])
def test_command_fails_on_bad_files(levels, trace, capsys):
    assert gaps.main(["gaps", str(CASES / levels), str(CASES / trace)]) == 1
    assert capsys.readouterr().out == ""


def test_reader_rejects_split_time_scales(tmp_path):
    time, traces = clock_trace([CLEAN, CLEAN])
    path = tmp_path / "clock.trace"
    write_trace(path, time, traces)
    lines = path.read_text().splitlines()
    words = lines[5].split()
    words[2] = "9.9e-9"
    lines[5] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError):
        gaps.read_traces(path)
