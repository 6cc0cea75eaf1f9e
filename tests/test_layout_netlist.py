import pytest

from layout import netlist

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_sizes_by_instance_name():
    devices = netlist.read(CASES / "netlist_sizes.spice", "block")
    assert list(devices) == ["XR1", "XM1", "XC1"]
    assert devices["XR1"].um("l") == pytest.approx(480.0)
    assert devices["XR1"].nodes == ["in", "mid", "vss"]
    assert devices["XM1"].model == "sg13_lv_nmos"
    assert devices["XM1"].um("w") == pytest.approx(24.0)
    assert devices["XM1"].count("ng") == 4
    assert devices["XC1"].um("w") == pytest.approx(15.76)


def test_only_the_named_subcircuit():
    devices = netlist.read(CASES / "netlist_sizes.spice", "other")
    assert devices["XR1"].um("l") == pytest.approx(2.0)
    assert netlist.ports(CASES / "netlist_sizes.spice", "block") == ["in", "out", "vss"]


def test_parts_divide_width_and_fingers():
    device = netlist.read(CASES / "netlist_sizes.spice", "block")["XM1"]
    half = device.part(2)
    assert half.um("w") == pytest.approx(12.0)
    assert half.count("ng") == 2
    assert device.um("w") == pytest.approx(24.0)
    with pytest.raises(AssertionError):
        device.part(3)


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError):
        netlist.read(CASES / "netlist_sizes.spice", "missing")


def test_garbled_size_fails():
    with pytest.raises(ValueError):
        netlist.read(CASES / "netlist_garbled.spice", "block")


def test_missing_file_fails():
    with pytest.raises(OSError):
        netlist.read(CASES / "no_such_netlist.spice", "block")
