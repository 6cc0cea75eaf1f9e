from pathlib import Path

import numpy as np
import pytest

from measure import sag
from tests.cases.make_cases import sag_record

CASES = Path(__file__).parent / "cases"
LSB_MV = 0.78


def test_known_errors():
    figures = sag.sag_figures(sag_record({0: -0.169, 3: 0.5e-3, 7: 0.02}))
    assert figures["sag_error_mv"] == pytest.approx(0.5, abs=1e-9)
    assert figures["sag_edge_mv"] == pytest.approx(169.0, abs=1e-9)
    assert figures["sag_static_mv"] == pytest.approx(0.3, abs=1e-9)


def test_lost_edge_sample_passes():
    # a fit over every sample would move the others' reference by up to 0.093 of this error
    figures = sag.sag_figures(sag_record({0: 0.169}))
    assert figures["sag_edge_mv"] == pytest.approx(169.0, abs=1e-9)
    assert figures["sag_error_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["sag_error_mv"] <= LSB_MV


@pytest.mark.parametrize("after", [1, 8])
def test_step_after_the_edge_fails(after):
    figures = sag.sag_figures(sag_record({0: 0.169, 7: 0.169, after: 1e-3}))
    assert figures["sag_error_mv"] == pytest.approx(1.0, abs=1e-9)
    assert figures["sag_error_mv"] > LSB_MV


def test_each_sample_meets_the_run_at_its_own_supply():
    # against the other constant run every sample would be 0.3 mV off
    judged = sag.judge(sag_record())
    assert [volts for _, _, volts, edge, _ in judged if not edge] == [1.0] * 6 + [1.32] * 6
    assert max(abs(error) for *_, error in judged) == pytest.approx(0.0, abs=1e-12)


def test_edge_samples_are_those_whose_period_holds_a_ramp():
    judged = sag.judge(sag_record())
    assert [index for index, _, _, edge, _ in judged if edge] == [0, 7]
    # a fall from 60 ns into the period of sample 2 reaches into the reset of sample 3
    moved = sag.judge(sag_record(fall=710e-9))
    assert [index for index, _, _, edge, _ in moved if edge] == [2, 3, 7]


@pytest.mark.parametrize("errors", [{2: 0.3e-3, 10: -0.6e-3}, {2: -0.6e-3, 10: 0.3e-3}])
def test_worst_sample_in_either_order(errors):
    assert sag.sag_figures(sag_record(errors))["sag_error_mv"] == pytest.approx(0.6, abs=1e-9)


@pytest.mark.parametrize("errors", [{0: 0.05, 7: -0.169}, {0: -0.169, 7: 0.05}])
def test_worst_edge_in_either_order(errors):
    assert sag.sag_figures(sag_record(errors))["sag_edge_mv"] == pytest.approx(169.0, abs=1e-9)


def test_static_difference_in_either_order():
    record = sag_record(static=-0.45e-3)
    record["constants"].reverse()
    assert sag.sag_figures(record)["sag_static_mv"] == pytest.approx(0.45, abs=1e-9)


def test_doubled_error_doubles_figure():
    single = sag.sag_figures(sag_record({4: 0.35e-3}))["sag_error_mv"]
    double = sag.sag_figures(sag_record({4: 0.7e-3}))["sag_error_mv"]
    assert double == pytest.approx(2 * single, rel=1e-9)


def garble(record, change):
    if change == "short_constant":
        record["constants"][1] = (1.0, record["constants"][1][1][:-1])
    elif change == "no_low_run":
        record["constants"] = record["constants"][:1]
    elif change == "resets":
        record["resets"] = record["resets"][::-1]
    elif change == "supply_short":
        record["supply_times"] = record["supply_times"][:-1]
        record["supply_volts"] = record["supply_volts"][:-1]
    elif change == "supply_backwards":
        record["supply_times"] = record["supply_times"][::-1]
    elif change == "no_ramp":
        record["supply_volts"] = [1.32] * 6
    elif change == "all_ramp":
        record["supply_times"] = [0.0, 2e-6]
        record["supply_volts"] = [1.0, 1.32]
    elif change == "three_constants":
        record["constants"] = [(1.32, record["constants"][0][1]), (1.0, record["constants"][1][1]),
                               (1.2, record["constants"][0][1])]
    elif change == "period":
        record["period"] = 0.0
    return record


@pytest.mark.parametrize("change", ["short_constant", "no_low_run", "resets", "supply_short",
                                    "supply_backwards", "no_ramp", "all_ramp", "three_constants", "period"])
def test_garbled_records_fail(change):
    with pytest.raises(ValueError):
        sag.sag_figures(garble(sag_record(), change))


def test_command_prints_figures(capsys):
    assert sag.main(["sag", str(CASES / "sag_record.txt")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["sag_error_mv"]) == pytest.approx(0.5, abs=1e-4)
    assert float(printed["sag_edge_mv"]) == pytest.approx(169.0, abs=1e-4)
    assert float(printed["sag_static_mv"]) == pytest.approx(0.3, abs=1e-4)


@pytest.mark.parametrize("name", ["record_garbled.txt", "memory_record.txt", "absent.txt"])
def test_command_fails_on_bad_files(name, capsys):
    assert sag.main(["sag", str(CASES / name)]) == 1
    assert "sag:" in capsys.readouterr().err


def test_varied_run_of_another_length_fails():
    record = sag_record()
    record["varied"] = np.append(record["varied"], 0.0)
    with pytest.raises(ValueError):
        sag.judge(record)
