import os
from pathlib import Path

import pytest

from model import branch_params
from model.spice import SimulationError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
UNIT = (15.76e-6, 15.76e-6)
SMALL = (10e-6, 10e-6)


# CAPACITOR READING

def units(found, name, side):
    counted, plain = found[name][side]
    return {tuple(round(value * 1e6, 3) for value in size): count for size, count in counted.items()}, plain


def test_capacitors_are_read_by_their_nets():
    found = branch_params.capacitors(CASES / "branch_capacitors.spice")
    assert units(found, "c1", "p") == ({(15.76, 15.76): 2}, pytest.approx(15e-15))
    assert units(found, "c1", "n") == ({(15.76, 15.76): 2}, 0.0)
    assert units(found, "cf", "p") == ({(15.76, 15.76): 1}, 0.0)
    assert units(found, "c2", "p") == ({(15.76, 15.76): 1, (10.0, 10.0): 1}, 0.0)
    assert units(found, "c2", "n") == ({(15.76, 15.76): 2}, 0.0)


def test_capacitance_sums_units_and_wiring():
    found = branch_params.capacitors(CASES / "branch_capacitors.spice")
    unit_farads = {size: farads for size, farads in zip(branch_params.sizes(found), (0.2e-12, 0.4e-12))}
    assert branch_params.capacitance(*found["c1"]["p"], unit_farads) == pytest.approx(0.815e-12)
    assert branch_params.capacitance(*found["c2"]["p"], unit_farads) == pytest.approx(0.6e-12)


@pytest.mark.parametrize("change", [
    ("X5 gp outp cap_cmim", "X5 gp vss cap_cmim"),
    ("X6 gn outn cap_cmim", "X6 vss vss cap_cmim"),
    (".subckt branch ", ".subckt branch_other "),
])
def test_stray_or_missing_capacitor_fails(tmp_path, change):
    netlist = tmp_path / "branch.spice"
    netlist.write_text((CASES / "branch_capacitors.spice").read_text().replace(*change))
    with pytest.raises(ValueError):
        branch_params.capacitors(netlist)


def test_deck_drives_each_x_alone_for_the_two_paths():
    deck = branch_params.deck("header.spice", "cells.spice")
    first, second = deck.index("print c1_path_real"), deck.index("print c2_path_real")
    assert "alter vxp ac = 1\nalter vxn ac = 0" in deck[:first]
    assert "alter vxp ac = 0\nalter vxn ac = 1" in deck[first:second]


# SIMULATION OUTPUT

def printed(**changes):
    lines = {"c1_path_real": "3.01e-12", "c1_path_imag": "-1e-17", "c2_path_real": "3.01e-12",
             "c2_path_imag": "-3.5e-14"}
    lines.update({f"cx_{index}": "2.4e-13" for index in range(len(branch_params.CX_LEVELS))})
    lines.update({f"r_{index}": "1495" for index in range(len(branch_params.R_LEVELS))})
    lines.update({f"ron_{index}": "25.7" for index in range(len(branch_params.S1_LEVELS))})
    lines.update(changes)
    return "\n".join(f"{name} = {value}" for name, value in lines.items() if value is not None) + "\n"


def one_size(tmp_path):
    netlist = tmp_path / "branch.spice"
    netlist.write_text((CASES / "branch_capacitors.spice").read_text().replace("l=10u\n+ w=10u", "l=15.76u w=15.76u"))
    return netlist


def fake_run(monkeypatch, text, unit=3.75e-13):
    monkeypatch.setattr(branch_params, "prepare", lambda folder, header: None)
    monkeypatch.setattr(branch_params, "mim_capacitance", lambda folder, header, sizes: {size: unit for size in sizes})
    monkeypatch.setattr(branch_params, "run", lambda deck, name, folder: text)


def test_parameters_from_printed_figures(monkeypatch, tmp_path):
    fake_run(monkeypatch, printed(), unit=4e-13)
    params = branch_params.branch_params(tmp_path, tmp_path / "header.spice", one_size(tmp_path))
    assert params.c1_pf == pytest.approx(0.8075)
    assert params.cf_pf == pytest.approx(0.4)
    assert params.r_ohm[0] == 1495 and params.s1_ron_ohm[-1] == 25.7
    assert params.cx_pf[0] == pytest.approx(0.24)


@pytest.mark.parametrize("changes", [
    {"ron_2": None},
    {"r_4": "nan"},
    {"cx_1": "2.4e-13x"},
    {"r_0": "-1495"},
    {"c2_path_imag": None},
    {"c1_path_real": "0"},
])
def test_missing_or_garbled_output_fails(monkeypatch, tmp_path, changes):
    fake_run(monkeypatch, printed(**changes))
    with pytest.raises(SimulationError):
        branch_params.branch_params(tmp_path, tmp_path / "header.spice", one_size(tmp_path))


def test_repeated_figure_fails(monkeypatch, tmp_path):
    fake_run(monkeypatch, printed() + "r_3 = 1500\n")
    with pytest.raises(SimulationError):
        branch_params.branch_params(tmp_path, tmp_path / "header.spice", one_size(tmp_path))


# SCHEMATIC AT TT

def test_schematic_branch_at_tt(tmp_path):
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.lib {models}/cornerMOSlv.lib mos_tt\n.lib {models}/cornerRES.lib res_typ\n"
                      f".lib {models}/cornerCAP.lib cap_typ\n.temp 27\n.param vdd=1.2\n")
    params = branch_params.branch_params(tmp_path, header, ROOT / "circuits/branch.spice")

    # eight equal units each, and the kit's 1.5 fF/um2 with its fringe
    assert params.c1_pf == params.c2_pf == params.cf_pf
    assert params.c1_pf == pytest.approx(8 * 15.76 ** 2 * 1.5e-3, rel=0.02)
    assert all(1300 < r < 1700 for r in params.r_ohm)
    assert all(10 < ron < params.r_ohm[0] / 30 for ron in params.s1_ron_ohm)
    assert list(params.s1_ron_ohm) == sorted(params.s1_ron_ohm)
    assert all(0.02 < cx < 0.5 for cx in params.cx_pf)

    # C2 reaches g through two switches, so it lags C1 at the tone
    assert params.c1_path_pf[0] == pytest.approx(params.c1_pf, rel=0.01)
    assert params.c2_path_pf[1] < -1e-3 * params.c2_pf
    assert abs(params.c1_path_pf[1]) < abs(params.c2_path_pf[1]) / 10
