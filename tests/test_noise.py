import math
import os
from pathlib import Path

import numpy
import pytest

from model import noise
from model.spice import spiceinit

CASES = Path(__file__).parent / "cases"


def header(tmp_path, kit):
    path = tmp_path / "header.spice"
    path.write_text(f"* corner tt\n.lib {CASES / kit}/models/cornerMOSlv.lib mos_tt\n.temp 27\n")
    return path


def test_spiceinit_loads_the_kit_models(tmp_path):
    lines = spiceinit(header(tmp_path, "kit")).splitlines()
    assert f"osdi {CASES / 'kit' / 'osdi' / 'psp103.osdi'}" in lines
    assert "set num_threads=1" in lines
    assert any(line.startswith("setcs sourcepath") and str(noise.ROOT) in line for line in lines)


def test_spiceinit_fails_without_compiled_models(tmp_path):
    with pytest.raises(RuntimeError):
        spiceinit(header(tmp_path, "kit_without_models"))


def test_spiceinit_fails_without_mos_library():
    with pytest.raises(RuntimeError):
        spiceinit(CASES / "header_without_mos.spice")


def test_command_fails_without_sign_off_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert noise.main() == 1
    assert "noise:" in capsys.readouterr().err


def test_reset_charge_has_opposite_signs_per_side():
    lines = noise.CHARGE.splitlines()
    plus = [line.split()[3:6] for line in lines if line.startswith("Echarge_p")]
    minus = [line.split()[3:6] for line in lines if line.startswith("Echarge_n")]
    assert plus == [["xbranch.island_charge_p", "0", "1"], ["xopamp_p.island_charge", "0", "1"]]
    assert minus == [["0", "xbranch.island_charge_n", "1"], ["0", "xopamp_n.island_charge", "1"]]


# ISLAND CUTS

CELL = """.subckt cell g ref phi vss
Xswitch g phi ref vss sg13_lv_nmos w=1u
+ l=0.13u ng=1
Xinner g phi g2 vss sg13_lv_nmos w=1u l=0.13u ng=1
Xother out phi ref vss sg13_lv_nmos w=1u l=0.13u ng=1
Cisland g 0 1p
{gate}
.ends cell
"""


def test_cut_only_the_channels_that_leave_the_island():
    text = noise.cut_islands(CELL.format(gate=""), "cell", [("island_charge", ("g", "g2"))])
    lines = text.splitlines()
    assert "Vcut_island_charge_cut1 g island_charge_cut1 0" in lines
    assert "Fcut_island_charge_cut1 0 island_charge Vcut_island_charge_cut1 1" in lines
    assert "Xswitch island_charge_cut1 phi ref vss sg13_lv_nmos w=1u l=0.13u ng=1" in lines
    assert "Xinner g phi g2 vss sg13_lv_nmos w=1u l=0.13u ng=1" in lines
    assert "Xother out phi ref vss sg13_lv_nmos w=1u l=0.13u ng=1" in lines
    assert sum(line.startswith("Vcut_") for line in lines) == 1
    assert "Cint_island_charge island_charge 0 1p" in lines
    assert lines.index("Cint_island_charge island_charge 0 1p") < lines.index(".ends cell")


def test_cut_at_the_source_end_too():
    text = noise.cut_islands(CELL.format(gate=""), "cell", [("island_charge", ("ref",))])
    assert "Xswitch g phi island_charge_cut1 vss" in text
    assert "Xother out phi island_charge_cut2 vss" in text


def test_cut_fails_without_the_cell():
    with pytest.raises(RuntimeError):
        noise.cut_islands(CELL.format(gate=""), "opamp", [("island_charge", ("g",))])


def test_cut_fails_when_no_switch_resets_the_island():
    with pytest.raises(RuntimeError):
        noise.cut_islands(CELL.format(gate=""), "cell", [("island_charge", ("nowhere",))])


def frozen_charge(tmp_path, gate):
    """Charge gain (island capacitance in pF) and integrated charge noise (volts on 1 pF) of the test cell."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    path = tmp_path / "header.spice"
    path.write_text(f".lib {kit}/cornerMOSlv.lib mos_tt\n.temp 27\n")
    (tmp_path / ".spiceinit").write_text(spiceinit(path))
    cell = noise.cut_islands(CELL.format(gate=gate), "cell", [("island_charge", ("g",))])
    deck = f"""* island charge test
.include {path}
{cell}
X1 g ref phi 0 cell
Vref ref 0 0.3
Vphi phi 0 1.2
.control
op
alter vref ac = 1
ac lin 1 10k 10k
let gain = mag(v(x1.island_charge))
echo "charge_gain $&gain"
noise v(x1.island_charge) vref dec 20 10k 100G
let total = onoise_total
echo "noise_total $&total"
.endc
.end
"""
    values = noise.run_deck(deck, "island", tmp_path, ["charge_gain", "noise_total"])
    return values["charge_gain"], values["noise_total"]


KT = 1.380649e-23 * 300.15


def test_island_charge_is_kt_over_c(tmp_path):
    gain, total = frozen_charge(tmp_path, "")
    assert gain == pytest.approx(1.0, rel=0.02)
    assert total == pytest.approx((KT * 1e-12) ** 0.5 / 1e-12, rel=0.03)


def test_larger_gate_capacitance_raises_the_reset_term(tmp_path):
    small_gain, small = frozen_charge(tmp_path, "Xgate phi g phi phi sg13_lv_nmos w=5u l=2u ng=1")
    large_gain, large = frozen_charge(tmp_path, "Xgate phi g phi phi sg13_lv_nmos w=60u l=2u ng=1")
    assert large_gain > small_gain + 0.4
    assert large > 1.15 * small
    for gain, total in ((small_gain, small), (large_gain, large)):
        assert total == pytest.approx((KT * gain * 1e-12) ** 0.5 / 1e-12, rel=0.03)


def test_cut_an_extracted_style_netlist():
    extracted = """.subckt opamp inp inn out rst vref phi1 phi2 vbp vbp_load vdd vss
X0 middle phi1 RST vss sg13_lv_nmos ad=1.2p pd=5.4u as=1.2p
+ ps=5.4u w=5u l=0.13u
X1 rst phi1 middle vss sg13_lv_nmos ad=1.2p pd=5.4u as=1.2p ps=5.4u w=5u l=0.13u
X2 diode inn tail tail sg13_lv_pmos w=12u l=0.2u
C0 rst vss 12.5f
.ends
"""
    text = noise.cut_islands(extracted, "opamp", [("island_charge", ("rst", "inn"))])
    lines = text.splitlines()
    assert "Vcut_island_charge_cut1 RST island_charge_cut1 0" in lines
    assert "Vcut_island_charge_cut2 rst island_charge_cut2 0" in lines
    assert any(line.startswith("X0 middle phi1 island_charge_cut1 vss sg13_lv_nmos") and "w=5u" in line
               for line in lines)
    assert any(line.startswith("X1 island_charge_cut2 phi1 middle") for line in lines)
    assert "X2 diode inn tail tail sg13_lv_pmos w=12u l=0.2u" in lines
    assert "C0 rst vss 12.5f" in lines


def test_garbled_deck_fails(tmp_path):
    with pytest.raises(RuntimeError):
        noise.run_deck("* garbled\nXnothing a b nomodel\n.end\n", "garbled", tmp_path, ["noise_total"])


# LEAKAGE OVER THE HOLD WINDOW

Q = 1.602176634e-19
FREQUENCY = numpy.logspace(4, 10, 121)  # the bench's dec 20 10k 10G


def spectrum(leakage=0.0, flicker=0.0, white=0.0):
    return leakage / FREQUENCY ** 2 + flicker / FREQUENCY + white


def static_integral(power):
    return float(numpy.sum((power[1:] + power[:-1]) / 2 * numpy.diff(FREQUENCY)))


def test_fit_finds_the_known_parts():
    power = spectrum(leakage=1.1e-5, flicker=4.4e-10, white=3e-16)
    leakage, flicker, white = noise.leakage_fit(FREQUENCY, power)
    assert leakage == pytest.approx(1.1e-5, rel=1e-6)
    assert flicker == pytest.approx(4.4e-10, rel=1e-6)
    assert white == pytest.approx(3e-16, rel=1e-4)


def test_known_shot_current_gives_q_i_t():
    # 6 nA into each of two islands, read differentially through Cf = 3 pF
    current, capacitance, window = 6e-9, 3e-12, 50e-9
    leakage = 2 * (2 * Q * current) / (2 * math.pi * capacitance) ** 2
    power = spectrum(leakage=leakage, white=1e-16)
    total = math.sqrt(leakage / 1e4 + 1e-16 * (1e10 - 1e4))
    hold, static, windowed = noise.windowed_hold(total, FREQUENCY, power, window)
    assert windowed ** 2 == pytest.approx(2 * Q * current * window / capacitance ** 2, rel=1e-6)
    assert static ** 2 == pytest.approx(leakage * (1e-4 - 1e-10), rel=1e-6)
    assert hold ** 2 == pytest.approx(1e-16 * (1e10 - 1e4) + windowed ** 2, rel=1e-6)
    # the static integral from 10 kHz is 1 / (2 pi^2 f1 T) times the window's
    assert static ** 2 / windowed ** 2 == pytest.approx(1 / (2 * math.pi ** 2 * 1e4 * window), rel=1e-5)


def test_window_scales_the_leakage_share_only():
    power = spectrum(leakage=1e-5, flicker=4e-10, white=2e-16)
    total = math.sqrt(static_integral(power))
    short = noise.windowed_hold(total, FREQUENCY, power, 25e-9)
    long = noise.windowed_hold(total, FREQUENCY, power, 50e-9)
    assert long[2] ** 2 == pytest.approx(2 * short[2] ** 2, rel=1e-9)
    assert long[1] == short[1]
    assert long[0] ** 2 - short[0] ** 2 == pytest.approx(short[2] ** 2, rel=1e-9)


@pytest.mark.parametrize("parts", [{"white": 2e-16}, {"flicker": 4e-10, "white": 2e-16}])
def test_no_leakage_leaves_the_static_integral(parts):
    power = spectrum(**parts)
    total = math.sqrt(static_integral(power))
    hold, static, windowed = noise.windowed_hold(total, FREQUENCY, power)
    assert static < 1e-3 * total and windowed < 1e-4 * total
    assert hold == pytest.approx(total, rel=1e-6)


def test_a_bump_in_the_fit_band_fails():
    power = spectrum(leakage=1e-5, white=2e-16) * (1 + 0.5 * numpy.exp(-numpy.log(FREQUENCY / 5e4) ** 2 / 0.05))
    with pytest.raises(RuntimeError, match="misfit"):
        noise.leakage_fit(FREQUENCY, power)


def test_too_few_points_below_the_fit_top_fail():
    frequency = numpy.logspace(5, 10, 51)
    with pytest.raises(RuntimeError, match="points below"):
        noise.leakage_fit(frequency, 1e-5 / frequency ** 2)


def test_share_larger_than_the_total_fails():
    power = spectrum(leakage=1e-5, white=2e-16)
    with pytest.raises(RuntimeError, match="exceeds"):
        noise.windowed_hold(1e-6, FREQUENCY, power)
