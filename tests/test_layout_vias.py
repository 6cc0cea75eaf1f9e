import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import draw  # noqa: E402


def shapes(canvas, layer):
    return sorted(((box.left, box.bottom, box.right, box.top) for box in draw.boxes(canvas.top, layer)))


def gaps(cuts):
    """Smallest edge-to-edge gap between cuts that face each other along x or along y."""
    found = []
    for first in cuts:
        for second in cuts:
            if first >= second:
                continue
            if first[1] == second[1]:
                found.append(abs(second[0] - first[0]) - (first[2] - first[0]))
            if first[0] == second[0]:
                found.append(abs(second[1] - first[1]) - (first[3] - first[1]))
    return min(found)


def test_default_fits_a_stub_on_a_bus():
    canvas = draw.Canvas("vias")
    canvas.via(0.0, 0.0, "Metal2", "Metal3")
    cuts = shapes(canvas, "Via2")
    assert len(cuts) == 2
    assert {cut[0] for cut in cuts} == {-0.095}
    assert gaps(cuts) == pytest.approx(0.22)
    for metal in ("Metal2", "Metal3"):
        (left, bottom, right, top), = shapes(canvas, metal)
        assert right - left == pytest.approx(0.29) and top - bottom == pytest.approx(0.70)


def test_crowded_array_takes_the_wider_space():
    canvas = draw.Canvas("vias")
    canvas.via(0.0, 0.0, "Metal1", "Metal2", width=3.0, height=3.0)
    cuts = shapes(canvas, "Via1")
    assert len(cuts) == 36
    assert gaps(cuts) == pytest.approx(0.29)

    small = draw.Canvas("vias")
    small.via(0.0, 0.0, "Metal1", "Metal2", width=1.2, height=1.2)
    cuts = shapes(small, "Via1")
    assert len(cuts) == 9
    assert gaps(cuts) == pytest.approx(0.22)


def test_wide_rows_and_columns_count_in_both_orders():
    wide, tall = draw.Canvas("vias"), draw.Canvas("vias")
    wide.via(0.0, 0.0, "Metal1", "Metal2", width=2.96, height=0.3)
    tall.via(0.0, 0.0, "Metal1", "Metal2", width=0.3, height=2.96)
    assert len(shapes(wide, "Via1")) == len(shapes(tall, "Via1")) == 7
    assert {cut[1] for cut in shapes(wide, "Via1")} == {-0.095}
    assert {cut[0] for cut in shapes(tall, "Via1")} == {-0.095}


def test_top_vias_keep_their_enclosures():
    canvas = draw.Canvas("vias")
    canvas.via(5.0, 36.0, "Metal4", "TopMetal1", width=2.4, height=3.9)
    cuts = shapes(canvas, "TopVia1")
    assert len(cuts) == 8
    (left, bottom, right, top), = shapes(canvas, "TopMetal1")
    assert min(cut[0] for cut in cuts) - left >= 0.42 - 1e-9
    assert top - max(cut[3] for cut in cuts) >= 0.42 - 1e-9
    assert len(shapes(canvas, "Via4")) == 40
    assert gaps(shapes(canvas, "Via4")) == pytest.approx(0.29)


def test_a_box_too_small_still_gets_one_cut():
    canvas = draw.Canvas("vias")
    canvas.via(0.0, 0.0, "Metal5", "TopMetal1", width=0.3, height=0.3)
    assert len(shapes(canvas, "TopVia1")) == 1
    (left, bottom, right, top), = shapes(canvas, "TopMetal1")
    assert right - left >= draw.MIN_WIDTH["TopMetal1"] - 1e-9


def test_cuts_keep_their_size_off_the_grid():
    canvas = draw.Canvas("vias")
    canvas.via(0.1505, 0.2495, "Metal1", "TopMetal2", width=3.0, height=6.0)
    for cut, size in draw.VIA_SIZE.items():
        if cut == "Cont":
            continue
        for left, bottom, right, top in shapes(canvas, cut):
            assert right - left == pytest.approx(size, abs=1e-9)
            assert top - bottom == pytest.approx(size, abs=1e-9)
