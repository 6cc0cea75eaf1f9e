from pathlib import Path

import pytest

from layout.parallel import NetlistError, main, merge, value

CASES = Path(__file__).resolve().parent / "cases"


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            params = dict(word.split("=") for word in words[6:])
            found[words[0]] = (words[1:5], {key: value(text) for key, text in params.items()
                                            if key != "pre_layout"})
    return found


def test_fingers_merge_with_summed_sizes():
    text, before, after = merge((CASES / "extracted_fingers.spice").read_text())
    assert (before, after) == (5, 3)
    merged = devices(text)
    nets, params = merged["X0"]
    assert nets == ["tail", "inp", "first", "tail"]
    assert params["ng"] == 3
    assert params["w"] == pytest.approx(30e-6)
    assert params["l"] == pytest.approx(0.2e-6)


def test_reversed_finger_swaps_its_drain_and_source_areas():
    merged = devices(merge((CASES / "extracted_fingers.spice").read_text())[0])
    _, params = merged["X0"]
    # X1 is written source-first: its as (7p) joins the drain side of X0 and X2
    assert params["ad"] == pytest.approx(2e-12 + 7e-12 + 2e-12)
    assert params["as"] == pytest.approx(3e-12 + 5e-12 + 3e-12)
    assert params["pd"] == pytest.approx(12e-6 + 22e-6 + 12e-6)
    assert params["ps"] == pytest.approx(14e-6 + 20e-6 + 14e-6)


def test_other_gate_or_length_stays_apart():
    merged = devices(merge((CASES / "extracted_fingers.spice").read_text())[0])
    assert merged["X3"][0] == ["tail", "inn", "diode", "tail"]
    assert merged["X3"][1]["ng"] == 1
    assert merged["X4"][1]["l"] == pytest.approx(0.4e-6)
    assert merged["X4"][1]["w"] == pytest.approx(12e-6)


def test_other_lines_are_kept():
    text = merge((CASES / "extracted_fingers.spice").read_text())[0]
    assert "C0 first vss 1.5e-15" in text
    assert text.count(".subckt pair") == 1 and ".ends pair" in text


def test_values_with_suffixes():
    assert value("0.2u") == pytest.approx(0.2e-6)
    assert value("3MEG") == pytest.approx(3e6)
    assert value("1.5e-15") == pytest.approx(1.5e-15)
    with pytest.raises(NetlistError):
        value("12uu")


def test_garbled_device_fails():
    with pytest.raises(NetlistError):
        merge("X0 d g s b sg13_lv_nmos w=oops l=0.13u\n")
    with pytest.raises(NetlistError):
        merge("X0 d g s b sg13_lv_nmos l=0.13u\n")


def test_missing_or_empty_input_fails(tmp_path):
    assert main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert main([str(empty), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
