from pathlib import Path

import numpy as np
import pytest

from measure import memory
from tests.cases.make_cases import memory_record

CASES = Path(__file__).parent / "cases"
WARMUP = 4


def figures(*record):
    return memory.memory_figures(*record, WARMUP)


def test_known_memory_and_g():
    result = figures(*memory_record((0.82e-3, 0.0), 0.5e-3))
    assert result["memory_mv"] == pytest.approx(0.82, abs=1e-9)
    assert result["g_memory_mv"] == pytest.approx(1.0, abs=1e-9)
    assert result["g_after_plus_mv"] == pytest.approx(1.5, abs=1e-9)
    assert result["g_after_minus_mv"] == pytest.approx(0.5, abs=1e-9)


def test_no_memory_reads_zero():
    result = figures(*memory_record())
    assert result["memory_mv"] == pytest.approx(0.0, abs=1e-9)
    assert result["g_memory_mv"] == pytest.approx(0.0, abs=1e-9)


def test_memory_towards_the_other_level_has_its_sign():
    # a memory that pushes away from the earlier level is as large
    assert figures(*memory_record((-0.6e-3, 0.0)))["memory_mv"] == pytest.approx(0.6, abs=1e-9)


@pytest.mark.parametrize("memory_pair", [(0.82e-3, 1.33e-3), (1.33e-3, 0.82e-3)])
def test_worst_level_in_either_order(memory_pair):
    assert figures(*memory_record(memory_pair))["memory_mv"] == pytest.approx(1.33, abs=1e-9)


def test_warmup_is_left_out():
    assert figures(*memory_record((0.4e-3, 0.4e-3), warmup_error=5e-3))["memory_mv"] == pytest.approx(0.4, abs=1e-9)


def test_doubled_memory_doubles_figure():
    single = figures(*memory_record((0.3e-3, 0.2e-3)))["memory_mv"]
    double = figures(*memory_record((0.6e-3, 0.4e-3)))["memory_mv"]
    assert double == pytest.approx(2 * single, rel=1e-9)


def test_wrong_sign_fails():
    levels, samples, virtual_ground = memory_record()
    with pytest.raises(ValueError, match="wrong sign"):
        figures(-levels, samples, virtual_ground)


@pytest.mark.parametrize("change", ["short", "level", "one_level", "no_run"])
def test_garbled_records_fail(change):
    levels, samples, virtual_ground = memory_record()
    if change == "short":
        samples = samples[:-1]
    elif change == "level":
        levels = levels * 2
        samples = samples * 2
    elif change == "one_level":
        levels = np.abs(levels)
        samples = np.abs(samples)
    elif change == "no_run":
        levels = np.array([1, -1] * 13, dtype=float)
        samples = 0.4 * levels
    with pytest.raises(ValueError):
        figures(levels, samples, virtual_ground)


@pytest.mark.parametrize("warmup", [-1, 26, 1.5])
def test_bad_warmup_fails(warmup):
    with pytest.raises(ValueError):
        memory.memory_figures(*memory_record(), warmup)


def test_command_prints_figures(capsys):
    assert memory.main(["memory", str(CASES / "memory_record.txt")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["memory_mv"]) == pytest.approx(1.33, abs=1e-4)
    assert float(printed["g_memory_mv"]) == pytest.approx(1.0, abs=1e-4)


@pytest.mark.parametrize("name", ["memory_garbled.txt", "record_tone.txt", "absent.txt"])
def test_command_fails_on_bad_files(name, capsys):
    assert memory.main(["memory", str(CASES / name)]) == 1
    assert "memory:" in capsys.readouterr().err
