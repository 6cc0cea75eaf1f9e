import numpy as np
import pytest

from measure import settling

CASES = __import__("pathlib").Path(__file__).parent / "cases"
READ = 100e-9
WINDOW = (READ + 100e-9, READ + 390e-9)


def hold_trace(final, error, droop_mv_us, tau=3e-9):
    """A hold from 90 ns on: final value with a linear droop and a residual that has `error` left at READ."""
    time = np.linspace(90e-9, 500e-9, 4101)
    slope = droop_mv_us * 1e3
    residual = error * np.exp(-(time - READ) / tau)
    return time, final + slope * (time - READ) + residual


def test_known_error_and_droop():
    time, value = hold_trace(0.4, 0.2e-3, -10.0)
    error, droop = settling.hold_figures(time, value, READ, *WINDOW)
    assert error == pytest.approx(0.05, abs=1e-4)
    assert droop == pytest.approx(-10.0, abs=1e-3)


def test_droop_is_not_counted_as_error():
    # the window mean lies 2.45 mV below the final value at the read instant
    time, value = hold_trace(0.4, 0.0, -10.0)
    error, _ = settling.hold_figures(time, value, READ, *WINDOW)
    assert error < 1e-4


def test_error_from_below_and_negative_final():
    time, value = hold_trace(-0.4, 0.4e-3, 5.0)
    error, droop = settling.hold_figures(time, value, READ, *WINDOW)
    assert error == pytest.approx(0.1, abs=1e-4)
    assert droop == pytest.approx(5.0, abs=1e-3)


def test_doubled_error_doubles_figure():
    single = settling.hold_figures(*hold_trace(0.4, 0.2e-3, 0.0), READ, *WINDOW)[0]
    double = settling.hold_figures(*hold_trace(0.4, 0.4e-3, 0.0), READ, *WINDOW)[0]
    assert double == pytest.approx(2 * single, rel=1e-3)


@pytest.mark.parametrize("order", [(0.12e-3, 0.32e-3), (0.32e-3, 0.12e-3)])
def test_worst_hold_in_either_order(order):
    first = hold_trace(0.4, order[0], -4.0)
    second = hold_trace(-0.4, order[1], 9.0)
    # second hold 1 us later in one trace
    time = np.concatenate([first[0], second[0] + 1e-6])
    value = np.concatenate([first[1], second[1]])
    holds = [(READ, *WINDOW), (READ + 1e-6, WINDOW[0] + 1e-6, WINDOW[1] + 1e-6)]
    if order[0] > order[1]:
        holds.reverse()
    figures = settling.step_figures(time, value, holds)
    assert figures["settle_error_pct"] == pytest.approx(0.08, abs=1e-4)
    assert figures["droop_mv_us"] == pytest.approx(9.0, abs=1e-3)


@pytest.mark.parametrize("read, start, stop", [
    (READ, READ - 10e-9, WINDOW[1]),
    (READ, *WINDOW[::-1]),
    (READ, WINDOW[0], 900e-9),
    (20e-9, *WINDOW),
    (READ, WINDOW[0], WINDOW[0] + 1e-12),
])
def test_bad_windows_fail(read, start, stop):
    time, value = hold_trace(0.4, 0.0, 0.0)
    with pytest.raises(ValueError):
        settling.hold_figures(time, value, read, start, stop)


def test_zero_final_fails():
    time, value = hold_trace(0.0, 0.0, 0.0)
    with pytest.raises(ValueError):
        settling.hold_figures(time, value, READ, *WINDOW)


def test_no_holds_fail():
    with pytest.raises(ValueError):
        settling.step_figures([0.0, 1.0], [0.0, 1.0], [])


@pytest.mark.parametrize("holds, trace", [
    ("holds_short.txt", "trace_step.txt"),
    ("holds_step.txt", "trace_backwards.txt"),
    ("holds_step.txt", "absent.txt"),
])
def test_command_fails_on_bad_files(holds, trace, capsys):
    assert settling.main(["settling", str(CASES / holds), str(CASES / trace)]) == 1
    assert "settling:" in capsys.readouterr().err


def test_command_prints_figures(capsys):
    assert settling.main(["settling", str(CASES / "holds_step.txt"), str(CASES / "trace_step.txt")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["settle_error_pct"]) == pytest.approx(0.05, abs=1e-3)
    assert float(printed["droop_mv_us"]) == pytest.approx(-10.0, abs=0.01)
