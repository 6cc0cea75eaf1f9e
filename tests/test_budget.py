import json

import pytest

from model import budget

FIGURES = {key: -1.0 for _, source, key, _ in budget.LINES if not key.startswith("row:")}


def run_folder(tmp_path, rows, corners=budget.CORNERS):
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(f"{row}\n" for row in rows))
    for corner in corners:
        folder = tmp_path / "records" / corner / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "model.json").write_text(json.dumps({"figures": FIGURES}))
    return tmp_path


@pytest.mark.parametrize("order", [1, -1])
def test_worst_sample_is_kept_in_either_order(tmp_path, order):
    samples = ["feedthrough,tt sample 1,-73.5,dB,schematic", "feedthrough,tt sample 2,-71.2,dB,schematic"]
    folder = run_folder(tmp_path, samples[::order])
    assert budget.read_rows(folder / "spec" / "values.csv")[("feedthrough", "tt")] == -71.2


def test_budget_names_its_run_and_marks_each_source(tmp_path):
    folder = run_folder(tmp_path, ["thd,ss_hot,-78.2,dBc,schematic", "noise,ff_hot,197.0,uVrms,schematic"])
    output = tmp_path / "budget.md"
    assert budget.main(["budget", str(folder / "records"), str(folder), "the CI run of today", str(output)]) == 0
    text = output.read_text()
    assert "the CI run of today" in text
    row = next(line for line in text.splitlines() if line.startswith("| THD row"))
    assert row.split(" | ")[1] == "extracted" and "-78.2" in row
    assert all(line.split(" | ")[1] in ("model", "extracted", "model against extracted") for line in text.splitlines()
               if line.startswith("| ") and not line.startswith("| Term"))


def test_missing_corner_fails(tmp_path):
    folder = run_folder(tmp_path, [], corners=budget.CORNERS[:-1])
    assert budget.main(["budget", str(folder / "records"), str(folder), "run", str(tmp_path / "budget.md")]) == 1


def test_garbled_values_fail(tmp_path):
    folder = run_folder(tmp_path, ["thd,tt,minus ninety,dBc,schematic"])
    assert budget.main(["budget", str(folder / "records"), str(folder), "run", str(tmp_path / "budget.md")]) == 1
