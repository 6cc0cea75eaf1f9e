import pytest

from model import tables

THD = {"name": "thd", "max": -60, "unit": "dBc", "about": "THD; extracted core"}
OFFSET = {"name": "offset", "min": -15, "max": 15, "unit": "mV"}
GAP = {"name": "clock_gap", "min": 0.5, "unit": "ns", "stretch": True}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_least_margin_in_either_order(order):
    found = dict(list({"tt": [-93.0], "ss_hot": [-78.2]}.items())[::order])
    assert tables.worst(THD, found) == pytest.approx((18.2, -78.2, "ss_hot"))


@pytest.mark.parametrize("order", [1, -1])
def test_two_sided_limit_takes_the_nearer_side(order):
    found = {"tt": [2.5, -3.0][::order]}
    least, value, _ = tables.worst(OFFSET, found)
    assert value == -3.0 and least == pytest.approx(12.0)


def test_a_miss_is_marked_and_a_stretch_says_so():
    assert tables.status(THD, -1.0) == "**missed**"
    assert tables.status(GAP, 0.7) == "met (stretch, gates nothing)"


def test_samples_keep_their_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nfeedthrough,tt sample 1,-73.2,dB,schematic\n"
                    "feedthrough,tt sample 2,-71.0,dB,schematic\n")
    assert tables.read_values(path) == {"feedthrough": {"tt": [-73.2, -71.0]}}


def test_a_row_without_value_fails():
    with pytest.raises(tables.TableError):
        tables.readme_table([THD], {"offset": {"tt": [1.0]}})


def test_tables_go_between_the_markers_only(tmp_path):
    page = tmp_path / "page.md"
    begin, end = tables.BEGIN.format(name="rows"), tables.END.format(name="rows")
    page.write_text(f"before\n{begin}\nold\n{end}\nafter\n")
    tables.replace(page, "rows", "| new |", "run A")
    assert page.read_text() == f"before\n{begin}\nFrom run A.\n\n| new |\n\n{end}\nafter\n"


def test_missing_markers_fail(tmp_path):
    page = tmp_path / "page.md"
    page.write_text("no markers\n")
    with pytest.raises(tables.TableError):
        tables.replace(page, "rows", "| new |", "run A")


def test_areas_need_each_drawn_block_report(tmp_path):
    (tmp_path / "ciesh").mkdir()
    (tmp_path / "branch").mkdir()
    (tmp_path / "branch" / "report.json").write_text('{"figures": {"branch.area_um2": 42553.1, "branch.wiring_fF": 1528.6}}')
    with pytest.raises(tables.TableError):
        tables.areas_table(tmp_path / "ciesh")
    (tmp_path / "opamp").mkdir()
    (tmp_path / "opamp" / "report.json").write_text('{"figures": {"opamp.area_um2": 45561.5, "opamp.wiring_fF": 973.3}}')
    assert "| branch | 42 553 | 1 529 |" in tables.areas_table(tmp_path / "ciesh")


def test_opamp_table_needs_every_corner(tmp_path):
    (tmp_path / "opamp" / "spec").mkdir(parents=True)
    (tmp_path / "opamp" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\npm_reset,tt,74.2,deg,x\n")
    with pytest.raises(tables.TableError):
        tables.opamp_table(tmp_path / "ciesh")
