import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import curves, plot_loop, plot_noise, plot_settling
from measure.records import RecordError

CASES = Path(__file__).parent / "cases"


def two_pole(dc_gain, first_pole=1e5, second_pole=1e8):
    frequency = np.logspace(4, 10, 241)
    gain = dc_gain / ((1 + 1j * frequency / first_pole) * (1 + 1j * frequency / second_pole))
    return frequency, 20 * np.log10(np.abs(gain)), np.degrees(np.unwrap(np.angle(gain)))


# LOOP GAIN

def test_two_pole_loop_from_file():
    frequency, gain_db, phase = curves.read_loop(CASES / "loop_two_pole.txt")
    unity, margin = curves.unity_crossing(frequency, gain_db, phase)
    assert unity == pytest.approx(78.61e6, rel=0.005)
    assert margin == pytest.approx(51.90, abs=0.1)


def test_doubled_gain_moves_crossing_and_margin():
    # with the crossing near the second pole the margin falls by 13 deg, not by a factor of two
    unity, margin = curves.unity_crossing(*two_pole(2000))
    assert unity == pytest.approx(124.96e6, rel=0.005)
    assert margin == pytest.approx(38.71, abs=0.1)


def test_inverted_loop_fails():
    frequency, gain_db, phase = two_pole(1000)
    with pytest.raises(ValueError, match="not positive"):
        curves.unity_crossing(frequency, gain_db, phase + 180)


def test_low_gain_and_no_crossing_fail():
    with pytest.raises(ValueError, match="under 20 dB"):
        curves.unity_crossing(*two_pole(5))
    frequency, gain_db, phase = two_pole(1000, second_pole=1e12)
    with pytest.raises(ValueError, match="does not fall below"):
        curves.unity_crossing(frequency[:100], gain_db[:100], phase[:100])


def test_garbled_and_missing_loop_files_fail():
    with pytest.raises(RecordError, match="columns"):
        curves.read_loop(CASES / "loop_garbled.txt")
    with pytest.raises(RecordError, match="no such data file"):
        curves.read_loop(CASES / "loop_none.txt")


# NOISE

def test_white_noise_and_input_referral():
    frequency, density = curves.read_noise(CASES / "noise_white.txt")
    assert curves.integrated_noise(frequency, density) == pytest.approx(10.0e-3, rel=1e-4)
    frequency, density = curves.read_noise(CASES / "noise_white.txt", CASES / "noise_gain.txt")
    assert curves.integrated_noise(frequency, density) == pytest.approx(5.0e-3, rel=1e-4)


@pytest.mark.parametrize("exponent, expected", [
    (-1, 1e-14 * 1e6 * math.log(1e3)),
    (-2, 1e-14 * 1e12 * (1 / 1e6 - 1 / 1e9)),
    (1, 1e-14 / 1e6 * (1e18 - 1e12) / 2),
])
def test_power_law_noise(exponent, expected):
    # power density 1e-14 V2/Hz at 1 MHz, from 1 MHz to 1 GHz on a coarse grid
    frequency = np.logspace(6, 9, 7)
    density = np.sqrt(1e-14 * (frequency / 1e6) ** exponent)
    assert curves.integrated_noise(frequency, density) == pytest.approx(math.sqrt(expected), rel=1e-9)


def test_bad_noise_files_fail():
    with pytest.raises(RecordError, match="not positive"):
        curves.read_noise(CASES / "noise_negative.txt")
    with pytest.raises(RecordError, match="missing key charge_gain"):
        curves.read_noise(CASES / "noise_white.txt", CASES / "noise_gain_missing.txt")
    with pytest.raises(RecordError, match="no such record file"):
        curves.read_noise(CASES / "noise_white.txt", CASES / "noise_gain_none.txt")


# PLOT SCRIPTS

def loop_folder(folder, hold_case="loop_two_pole.txt"):
    shutil.copy(CASES / "loop_levels.txt", folder / "loop.levels")
    shutil.copy(CASES / "loop_two_pole.txt", folder / "loop_reset.data")
    for k in (1, 2, 3):
        shutil.copy(CASES / hold_case, folder / f"loop_hold{k}.data")
    return folder


def test_loop_plot(tmp_path):
    image = tmp_path / "loop.png"
    assert plot_loop.plot_main(plot_loop.plot, ["plot_loop", str(loop_folder(tmp_path)), str(image), "case"],
                               "plot_loop") == 0
    assert image.stat().st_size > 10000


def test_loop_plot_fails_on_garbled_hold(tmp_path, capsys):
    image = tmp_path / "loop.png"
    folder = loop_folder(tmp_path, "loop_garbled.txt")
    assert plot_loop.plot_main(plot_loop.plot, ["plot_loop", str(folder), str(image), "case"], "plot_loop") == 1
    assert "loop_hold1.data" in capsys.readouterr().err
    assert not image.exists()


def test_noise_plot_fails_without_gain(tmp_path, capsys):
    shutil.copy(CASES / "noise_white.txt", tmp_path / "noise_hold.data")
    shutil.copy(CASES / "noise_white.txt", tmp_path / "noise_reset.data")
    image = tmp_path / "noise.png"
    assert plot_noise.plot_main(plot_noise.plot, ["plot_noise", str(tmp_path), str(image), "case"], "plot_noise") == 1
    assert "noise_reset.gain" in capsys.readouterr().err
    assert not image.exists()
    shutil.copy(CASES / "noise_gain.txt", tmp_path / "noise_reset.gain")
    assert plot_noise.plot_main(plot_noise.plot, ["plot_noise", str(tmp_path), str(image), "case"], "plot_noise") == 0
    assert image.exists()


def test_settling_plot(tmp_path, capsys):
    image = tmp_path / "settling.png"
    arguments = ["plot_settling", str(tmp_path), str(image), "case"]
    shutil.copy(CASES / "trace_step.txt", tmp_path / "step.trace")
    shutil.copy(CASES / "holds_short.txt", tmp_path / "step.holds")
    assert plot_settling.plot_main(plot_settling.plot, arguments, "plot_settling") == 1
    assert "step1 needs" in capsys.readouterr().err
    shutil.copy(CASES / "holds_step.txt", tmp_path / "step.holds")
    shutil.copy(CASES / "trace_backwards.txt", tmp_path / "step.trace")
    assert plot_settling.plot_main(plot_settling.plot, arguments, "plot_settling") == 1
    assert "time does not increase" in capsys.readouterr().err
    assert not image.exists()
    shutil.copy(CASES / "trace_step.txt", tmp_path / "step.trace")
    assert plot_settling.plot_main(plot_settling.plot, arguments, "plot_settling") == 0
    assert image.exists()
