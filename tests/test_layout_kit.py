# =============================================================================
# test_layout_kit.py : cut arrays and grid of the layout scripts
# =============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import sky130  # noqa: E402


def shapes(canvas, layer):
    return [shape.dbox for shape in canvas.cell.shapes(canvas.index[layer]).each()]


def test_cuts_fill_a_region_centred():
    # 3 licons of 0.17 um at 0.17 um spacing need 0.85 um, so 0.1 um is spare
    canvas = sky130.Canvas("cuts")
    canvas.cuts("licon", 0.0, 0.0, 0.95, 0.17)
    boxes = sorted(shapes(canvas, "licon"), key=lambda box: box.left)
    assert len(boxes) == 3
    assert boxes[0].left == pytest.approx(0.05)
    assert boxes[-1].right == pytest.approx(0.90)
    assert all(box.width() == pytest.approx(0.17) for box in boxes)


def test_cuts_in_two_directions():
    canvas = sky130.Canvas("cuts")
    canvas.cuts("via", 0.0, 0.0, 0.47, 0.15)
    assert len(shapes(canvas, "via")) == 2
    canvas = sky130.Canvas("cuts")
    canvas.cuts("via", 0.0, 0.0, 0.15, 0.47)
    assert len(shapes(canvas, "via")) == 2


def test_a_region_smaller_than_one_cut_fails():
    canvas = sky130.Canvas("cuts")
    with pytest.raises(ValueError):
        canvas.cuts("mcon", 0.0, 0.0, 0.16, 0.17)


def test_an_edge_off_the_grid_fails():
    canvas = sky130.Canvas("grid")
    with pytest.raises(ValueError):
        canvas.box("met1", 0.0, 0.0, 0.333, 0.5)
    canvas.box("met1", 0.0, 0.0, 0.335, 0.5)
    assert len(shapes(canvas, "met1")) == 1
