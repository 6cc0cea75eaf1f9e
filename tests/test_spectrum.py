import numpy as np
import pytest

from measure import spectrum
from measure.records import RecordError, read_records

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def tone(count, cycles, amplitude, phase=0.3, tones=()):
    index = np.arange(count)
    record = amplitude * np.cos(2 * np.pi * cycles * index / count + phase)
    for bin, size in tones:
        record += size * np.cos(2 * np.pi * bin * index / count + 1.1 * bin)
    return record + 0.01


def test_harmonic_bins_fold_into_first_zone():
    assert spectrum.harmonic_bins(32, 15, 5) == [2, 13, 4, 11]


def test_thd_of_known_harmonics():
    # HD3 folds to bin 13 at -60 dBc and HD2 to bin 2 at -70 dBc
    record = tone(32, 15, 0.4, tones=[(13, 0.4e-3), (2, 0.4 * 10 ** (-70 / 20))])
    figures = spectrum.tone_figures(record, 15, 0.4)
    assert figures["thd_dbc"] == pytest.approx(10 * np.log10(1e-6 + 1e-7), abs=0.01)


def test_doubled_harmonic_moves_thd_by_six_db():
    single = spectrum.tone_figures(tone(32, 15, 0.4, tones=[(13, 0.4e-3)]), 15, 0.4)
    double = spectrum.tone_figures(tone(32, 15, 0.4, tones=[(13, 0.8e-3)]), 15, 0.4)
    assert double["thd_dbc"] - single["thd_dbc"] == pytest.approx(6.02, abs=0.01)


def test_sinad_counts_every_bin_but_dc():
    # bin 5 holds no harmonic of bin 15 in 32 samples up to the ninth
    record = tone(32, 15, 0.4, tones=[(13, 0.4e-3), (5, 0.4 * 10 ** (-50 / 20))])
    figures = spectrum.tone_figures(record, 15, 0.4)
    assert figures["sinad_db"] == pytest.approx(-10 * np.log10(1e-6 + 1e-5), abs=0.01)
    assert figures["thd_dbc"] == pytest.approx(-60.0, abs=0.01)


def test_gain_of_half_amplitude():
    figures = spectrum.tone_figures(tone(32, 15, 0.2), 15, 0.4)
    assert figures["gain_db"] == pytest.approx(-6.021, abs=0.001)


def test_sign_and_phase_do_not_change_figures():
    record = tone(32, 15, 0.4, tones=[(13, 0.4e-3)])
    upright = spectrum.tone_figures(record, 15, 0.4)
    inverted = spectrum.tone_figures(-record, 15, 0.4)
    shifted = spectrum.tone_figures(np.roll(record, 5), 15, 0.4)
    for name in upright:
        assert inverted[name] == pytest.approx(upright[name], abs=1e-9)
        assert shifted[name] == pytest.approx(upright[name], abs=1e-9)


def test_wrong_bin_is_not_the_tone():
    record = tone(32, 15, 0.4)
    assert spectrum.tone_gain_db(record, 13, 0.4) < -100


def test_feedthrough_at_minus_seventy_db():
    record = tone(13, 6, 0.4 * 10 ** (-70 / 20))
    assert spectrum.tone_gain_db(record, 6, 0.4) == pytest.approx(-70.0, abs=0.01)


@pytest.mark.parametrize("record, cycles, amplitude", [
    (np.full(32, np.nan), 15, 0.4),
    (np.zeros(4), 1, 0.4),
    (np.ones(32), 16, 0.4),
    (np.ones(32), 8, 0.4),
    (np.ones(32), 15, 0.0),
    (np.ones(32), 15.5, 0.4),
])
def test_bad_records_fail(record, cycles, amplitude):
    with pytest.raises(ValueError):
        spectrum.tone_figures(record, cycles, amplitude)


def test_silent_record_fails():
    with pytest.raises(ValueError):
        spectrum.tone_figures(np.zeros(32), 15, 0.4)


@pytest.mark.parametrize("name", ["record_garbled.txt", "record_no_samples.txt", "record_repeated_key.txt",
                                  "absent.txt"])
def test_command_fails_on_bad_files(name, capsys):
    assert spectrum.main(["spectrum", "tone", str(CASES / name)]) == 1
    assert "spectrum:" in capsys.readouterr().err


def test_command_prints_figures(capsys):
    assert spectrum.main(["spectrum", "tone", str(CASES / "record_tone.txt")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"thd_dbc", "sinad_db", "gain_db"}
    assert float(printed["gain_db"]) == pytest.approx(0.0, abs=0.01)


def test_record_reader_rejects_infinite():
    with pytest.raises(RecordError):
        read_records(CASES / "record_infinite.txt")
