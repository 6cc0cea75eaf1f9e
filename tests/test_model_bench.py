import json
from pathlib import Path

import numpy as np
import pytest

from model import bench, charge, records
from model.spice import SimulationError
from test_charge import branch, clock, opamp

CASES = Path(__file__).parent / "cases"


# C2 TAKEN OUT

def test_without_c2_drops_the_cross_capacitors_only():
    text = bench.without_c2(CASES / "branch_capacitors.spice")
    assert "top_p bottom_p" not in text and "top_n bottom_n" not in text
    assert "X1 gp xp cap_cmim" in text and "X5 gp outp cap_cmim" in text
    # the other subcircuit and the wiring between other nets stay
    assert text.count("cap_cmim") == 7
    assert "Cw3 bottom_n bottom_p" in text


def test_without_c2_fails_when_there_is_none(tmp_path):
    netlist = tmp_path / "branch.spice"
    netlist.write_text((CASES / "branch_capacitors.spice").read_text().replace("top_", "plate_"))
    with pytest.raises(SimulationError):
        bench.without_c2(netlist)


# PARAMETERS KEPT BY A RUN

def kept(tmp_path, **changes):
    parameters = {"branch": bench.asdict(branch()), "opamp": bench.asdict(opamp()), "clock": bench.asdict(clock()),
                  "temp_c": 27.0}
    parameters.update(changes)
    path = tmp_path / "tt" / "model.json"
    path.parent.mkdir()
    path.write_text(json.dumps({"parameters": parameters}, default=str))
    return path


def test_kept_parameters_load_back(tmp_path):
    loaded_branch, loaded_opamp, loaded_clock, temp_c = bench.load(kept(tmp_path))
    assert loaded_branch == branch() and loaded_clock == clock() and temp_c == 27.0
    assert loaded_opamp.dc_gain_db == opamp().dc_gain_db
    assert loaded_opamp == opamp()


@pytest.mark.parametrize("changes", [{"clock": {"settle_ns": 45.0}}, {"temp_c": "warm"}])
def test_garbled_parameters_fail(tmp_path, changes):
    with pytest.raises(SimulationError):
        bench.load(kept(tmp_path, **changes))


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(SimulationError):
        bench.load(tmp_path / "tt" / "model.json")


# MODEL FIGURES

def test_finite_gain_costs_one_over_a_beta_of_gain():
    beta = charge.feedback_factor(branch(), opamp())
    loss = bench.gain_error_pct(branch(), opamp(vd=lambda vout: (vout - 0.2) / 300), clock())
    assert loss == pytest.approx(100 / (300 * beta), rel=0.02)


def test_step_residual_is_read_differentially():
    # equal residuals on both sides cancel, a residual that grows with the output does not
    flat = opamp(lag=lambda vout: 0 * vout + 1e-3)
    growing = opamp(lag=lambda vout: 1e-3 * (vout - 0.2))
    assert bench.settling_opamp_pct(branch(), flat) == pytest.approx(0, abs=1e-9)
    beta = charge.feedback_factor(branch(), growing)
    assert bench.settling_opamp_pct(branch(), growing) == pytest.approx(100 * 1e-3 * 0.4 / beta / 0.4, rel=1e-3)


# LONG RECORDS

def test_cubic_transfer_gives_its_end_point_linearity():
    cube = 0.02
    cubic = opamp(vd=lambda vout: cube * (vout - 0.5) ** 3)
    beta = charge.feedback_factor(branch(), cubic)
    _, inl, _ = records.linearity(branch(), cubic, clock())
    # worst of (d/2)^3 - d (0.2)^3/0.4, at d = sqrt(0.16/3)
    d = (0.16 / 3) ** 0.5
    expected = 2 * cube / beta * abs((d / 2) ** 3 - d * 0.2 ** 3 / 0.4) / (0.8 / 1024)
    assert np.max(np.abs(inl)) == pytest.approx(expected, rel=0.05)


def test_ideal_long_spectrum_is_clean():
    _, _, figures = records.long_spectrum(branch(), opamp(), clock())
    assert figures["thd_dbc"] < -150 and figures["sfdr_db"] > 150


def test_records_fail_without_parameters(tmp_path):
    assert records.main(["records", str(tmp_path), str(tmp_path / "tt" / "model.json")]) == 1
