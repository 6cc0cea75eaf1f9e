from pathlib import Path

import pytest

from model import noise

CASES = Path(__file__).parent / "cases"


def header(tmp_path, kit):
    path = tmp_path / "header.spice"
    path.write_text(f"* corner tt\n.lib {CASES / kit}/models/cornerMOSlv.lib mos_tt\n.temp 27\n")
    return path


def test_spiceinit_loads_the_kit_models(tmp_path):
    lines = noise.spiceinit(header(tmp_path, "kit")).splitlines()
    assert f"osdi {CASES / 'kit' / 'osdi' / 'psp103.osdi'}" in lines
    assert "set num_threads=1" in lines
    assert any(line.startswith("setcs sourcepath") and str(noise.ROOT) in line for line in lines)


def test_spiceinit_fails_without_compiled_models(tmp_path):
    with pytest.raises(RuntimeError):
        noise.spiceinit(header(tmp_path, "kit_without_models"))


def test_spiceinit_fails_without_mos_library():
    with pytest.raises(RuntimeError):
        noise.spiceinit(CASES / "header_without_mos.spice")


def test_command_fails_without_sign_off_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert noise.main() == 1
    assert "noise:" in capsys.readouterr().err


def test_reset_charge_has_opposite_signs_per_side():
    charge = noise.CHARGE.format(gate=0.25).splitlines()
    plus = [line for line in charge if line.startswith("Echarge_p")]
    minus = [line for line in charge if line.startswith("Echarge_n")]
    assert [line.split()[3:5] for line in plus] == [["gp", "xp"], ["xbranch.top_p", "xbranch.bottom_p"],
                                                    ["gp", "outp"], ["gp", "0"]]
    assert [line.split()[3:5] for line in minus] == [["xn", "gn"], ["xbranch.bottom_n", "xbranch.top_n"],
                                                     ["outn", "gn"], ["gn", "0"]]
    assert plus[-1].split()[-1] == "0.25" and minus[-1].split()[-1] == "-0.25"
