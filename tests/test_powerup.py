import pytest

from measure import powerup
from tests.cases.make_cases import powerup_record, supply_record_text

# Sample 10 is the first whose reset starts after the supply reaches 1.0 V, and its hold ends
# 0.15 us later. Sample 19 ends its hold at 1.05 us.
FIRST = 10


def test_rows_start_after_the_ramp():
    rows = powerup.settled_rows(powerup_record({9: 0.5, FIRST: 2e-3}))
    assert rows[0][0] == FIRST
    assert rows[0][1] == pytest.approx(0.15e-6, abs=1e-12)
    assert rows[0][2] == pytest.approx(2e-3, abs=1e-12)
    assert len(rows) == 39


def test_known_late_error():
    # 5 mV before 1 us after the ramp is left out, 0.9 mV after it is not
    figures = powerup.powerup_figures(powerup_record({FIRST: 5e-3, 18: 5e-3, 19: -0.9e-3}))
    assert figures["powerup_error_mv"] == pytest.approx(0.9, abs=1e-9)


@pytest.mark.parametrize("errors", [{20: 0.3e-3, 30: -0.6e-3}, {20: -0.6e-3, 30: 0.3e-3}])
def test_worst_late_error_in_either_order(errors):
    assert powerup.powerup_figures(powerup_record(errors))["powerup_error_mv"] == pytest.approx(0.6, abs=1e-9)


def test_last_sample_outside_one_lsb():
    rows = powerup.settled_rows(powerup_record({FIRST: 3e-3, 24: 1e-3, 25: 0.7e-3}))
    assert powerup.last_outside(rows) == pytest.approx(1.55e-6, abs=1e-12)
    assert powerup.last_outside(powerup.settled_rows(powerup_record())) is None


@pytest.mark.parametrize("change", ["no_ramp", "no_constant", "short"])
def test_garbled_records_fail(change):
    record = powerup_record()
    if change == "no_ramp":
        record["supply_volts"] = [1.0, 1.0, 1.0]
    elif change == "no_constant":
        record["constants"] = [(1.32, record["constants"][0][1])]
    elif change == "short":
        record = powerup_record(count=15)
    with pytest.raises(ValueError):
        powerup.powerup_figures(record)


def test_document_lists_misses(tmp_path):
    for corner, errors in (("ss_cold", {FIRST: 3e-3, 30: 1.1e-3}), ("ff_hot", {FIRST: 0.2e-3})):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "supply.rec").write_text(supply_record_text(powerup_record(errors)))
    output = tmp_path / "powerup.md"
    assert powerup.main(["powerup", str(tmp_path), "a test run", str(output), "ss_cold", "ff_hot"]) == 0
    text = output.read_text()
    assert "| ss_cold | 1.100 | 2.15 | **missed** |" in text
    assert "| ff_hot | 0.000 | none | met |" in text
    assert "| 30 | 2.15 | +1.100 | **no** |" in text
    assert "a test run" in text


def test_document_fails_on_a_missing_run(tmp_path, capsys):
    output = tmp_path / "powerup.md"
    assert powerup.main(["powerup", str(tmp_path), "a test run", str(output), "ss_cold"]) == 1
    assert "powerup:" in capsys.readouterr().err
    assert not output.exists()


def test_command_prints_figure(tmp_path, capsys):
    path = tmp_path / "supply.rec"
    path.write_text(supply_record_text(powerup_record({25: 0.4e-3})))
    assert powerup.main(["powerup", str(path)]) == 0
    assert capsys.readouterr().out.strip() == "powerup_error_mv = 0.4000"
    path.write_text("period 1e-07\nresets x\n")
    assert powerup.main(["powerup", str(path)]) == 1


def test_document_fails_on_unequal_ramps(tmp_path, capsys):
    for corner, level in (("ss_cold", 1.0), ("ff_hot", 1.32)):
        record = powerup_record()
        record["supply_volts"] = [0.0, level, level]
        record["constants"] = [(level, record["constants"][0][1])]
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "supply.rec").write_text(supply_record_text(record))
    output = tmp_path / "powerup.md"
    assert powerup.main(["powerup", str(tmp_path), "a test run", str(output), "ss_cold", "ff_hot"]) == 1
    assert "different levels" in capsys.readouterr().err
