import numpy as np
import pytest

from measure import settling
from tests.cases.make_cases import step_holds, step_reads, step_trace

CASES = __import__("pathlib").Path(__file__).parent / "cases"
READS = step_reads()[1]
STEPS = step_holds(READS)
PLUS, MINUS = STEPS


def test_known_error_and_droop():
    time, value = step_trace(residual=(0.2e-3, 0.2e-3), droop_mv_us=-10.0)
    error, droop = settling.step_error(time, value, *PLUS)
    assert error == pytest.approx(0.05, abs=1e-4)
    assert droop == pytest.approx(-10.0, abs=1e-3)


def test_droop_is_not_counted_as_error():
    # the fit window's mean lies 1.7 mV below the final value at the read instant
    time, value = step_trace(droop_mv_us=-10.0)
    assert settling.step_figures(time, value, STEPS)["settle_error_pct"] < 1e-4


def test_settled_in_hold_residual_counts():
    # every hold leaves the same residual, which a final value from repeated normal holds would hide
    time, value = step_trace(residual=(0.32e-3, 0.32e-3))
    assert settling.step_figures(time, value, STEPS)["settle_error_pct"] == pytest.approx(0.08, abs=1e-4)


def test_negative_step_from_below():
    time, value = step_trace(residual=(0.0, -0.4e-3), droop_mv_us=5.0)
    error, droop = settling.step_error(time, value, *MINUS)
    assert error == pytest.approx(0.1, abs=1e-4)
    assert droop == pytest.approx(5.0, abs=1e-3)


def test_doubled_error_doubles_figure():
    single = settling.step_error(*step_trace(residual=(0.2e-3, 0.0)), *PLUS)[0]
    double = settling.step_error(*step_trace(residual=(0.4e-3, 0.0)), *PLUS)[0]
    assert double == pytest.approx(2 * single, rel=1e-3)


def test_slow_tail_across_samples_counts():
    # Each step leaves 0.6 % of itself decaying with 1 us. Read as the step bench once read it, each
    # stretched hold against its own line, this trace gives 0.0049 % (+FS) and 0 % (-FS), because the
    # line takes the tail for droop. Against the final value after a run of the same input, the first
    # sample after a run of the other sign is 0.146 % (+FS) and 0.260 % (-FS) off.
    time, value = step_trace(tail=0.006)
    for step in STEPS:
        final, _ = settling.final_value(time, value, *step[1:])
        assert 100 * abs(np.interp(step[1], time, value) - final) / abs(final) < 0.005
    assert settling.step_error(time, value, *PLUS)[0] == pytest.approx(0.146, abs=1e-3)
    assert settling.step_error(time, value, *MINUS)[0] == pytest.approx(0.260, abs=1e-3)
    assert settling.step_figures(time, value, STEPS)["settle_error_pct"] == pytest.approx(0.260, abs=1e-3)


@pytest.mark.parametrize("residual", [(0.12e-3, 0.32e-3), (0.32e-3, 0.12e-3)])
@pytest.mark.parametrize("order", [1, -1])
def test_worst_step_in_either_order(residual, order):
    time, value = step_trace(residual=residual)
    figures = settling.step_figures(time, value, STEPS[::order])
    assert figures["settle_error_pct"] == pytest.approx(0.08, abs=1e-4)


@pytest.mark.parametrize("droops", [(-4.0, 9.0), (9.0, -4.0)])
def test_largest_droop_in_either_order(droops):
    # the two finals come from traces with their own droop, joined at the -FS step's stretched hold
    first, second = (step_trace(droop_mv_us=droop) for droop in droops)
    cut = READS[4]
    time = first[0]
    value = np.where(time < cut, first[1], second[1])
    figures = settling.step_figures(time, value, STEPS)
    assert figures["droop_mv_us"] == pytest.approx(9.0, abs=1e-3)


def test_steps_of_one_sign_fail():
    time, value = step_trace()
    with pytest.raises(ValueError, match="both signs"):
        settling.step_figures(time, value, [PLUS, PLUS])


def test_swapped_inputs_give_a_full_error():
    # a step against the final value of the other sign is off by twice the final value
    time, value = step_trace()
    crossed = (PLUS[0], *MINUS[1:])
    assert settling.step_error(time, value, *crossed)[0] == pytest.approx(200.0, abs=1e-3)


@pytest.mark.parametrize("step", [
    (PLUS[0], PLUS[1], PLUS[1] - 10e-9, PLUS[3]),
    (PLUS[0], PLUS[1], PLUS[3], PLUS[2]),
    (PLUS[0], PLUS[1], PLUS[2], 3e-6),
    (PLUS[0], 20e-9 - 1e-6, PLUS[2], PLUS[3]),
    (PLUS[0], PLUS[1], PLUS[2], PLUS[2] + 1e-12),
    (PLUS[1] + 50e-9, *PLUS[1:]),
    (3e-6, *PLUS[1:]),
])
def test_bad_windows_fail(step):
    time, value = step_trace()
    with pytest.raises(ValueError):
        settling.step_error(time, value, *step)


def test_zero_final_fails():
    time, value = step_trace(final=0.0)
    with pytest.raises(ValueError):
        settling.step_error(time, value, *PLUS)


def test_no_steps_fail():
    with pytest.raises(ValueError):
        settling.step_figures([0.0, 1.0], [0.0, 1.0], [])


@pytest.mark.parametrize("holds, trace", [
    ("holds_short.txt", "trace_step.txt"),
    ("holds_step.txt", "trace_backwards.txt"),
    ("holds_step.txt", "absent.txt"),
    ("absent.txt", "trace_step.txt"),
])
def test_command_fails_on_bad_files(holds, trace, capsys):
    assert settling.main(["settling", str(CASES / holds), str(CASES / trace)]) == 1
    assert "settling:" in capsys.readouterr().err


@pytest.mark.parametrize("trace, error, droop", [
    ("trace_step.txt", 0.05, -10.0),
    ("trace_memory_tail.txt", 0.260, 1.36),
])
def test_command_prints_figures(trace, error, droop, capsys):
    assert settling.main(["settling", str(CASES / "holds_step.txt"), str(CASES / trace)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["settle_error_pct"]) == pytest.approx(error, abs=1e-3)
    assert float(printed["droop_mv_us"]) == pytest.approx(droop, abs=0.01)
