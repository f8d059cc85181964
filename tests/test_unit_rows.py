# -----------------------------------------------------------------------------
# test_unit_rows.py   Shared drawing of unit pfet rows
# -----------------------------------------------------------------------------

import klayout.db as db
import pytest

from ensemble_loops.flow import device as dev
from ensemble_loops.flow import kit
from ensemble_loops.flow import layout as lay
from ensemble_loops.primitives import unit_rows


def metal(cell, pair):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*pair))).merged()


def test_tie_strips():
    layout = lay.new_layout()
    cell = layout.create_cell("row")
    strips = [(0.0, 0.31, 0.23, 0.81), (8.29, 0.31, 8.52, 0.81), (16.58, 0.31, 16.81, 0.81)]
    vias = unit_rows.tie_strips(cell, strips, ["VDD", "PI", "VDD"], -0.35, 0.56)
    assert vias == [("PI", 8.405)]

    # two VDD strips down to the bar, one via on the drain
    assert metal(cell, kit.VIA1).count() == 1
    boxes = sorted(polygon.bbox() for polygon in metal(cell, kit.MET1).each())
    assert [box.bottom for box in boxes].count(lay.to_dbu(-0.35)) == 2


def test_vdd_bar_spans_the_tap():
    layout = lay.new_layout()
    cell = layout.create_cell("bar")
    unit_rows.vdd_bar(cell, (-1.0, -1.0, 20.0, 10.0), 0.0)
    box = metal(cell, kit.MET1).bbox()
    assert (box.left, box.right, box.bottom, box.top) == (-1000, 20000, -200, 200)


@pytest.mark.magic
@pytest.mark.parametrize("grow", [(0.005, 0.0), (0.0, -0.005)])
def test_outline_mismatch_refused(tmp_path, monkeypatch, grow):
    layout = lay.new_layout()
    true_outline = dev.outline

    def shifted(w, l, fingers, model):
        width, height = true_outline(w, l, fingers, model)
        return width + grow[0], height + grow[1]

    monkeypatch.setattr(unit_rows.dev, "outline", shifted)
    with pytest.raises(lay.LayoutError, match="predicted"):
        unit_rows.generated(layout, 0.5, 8.0, 1, tmp_path, kit.PFET_5V)


@pytest.mark.magic
def test_outline_as_predicted(tmp_path):
    layout = lay.new_layout()
    device = unit_rows.generated(layout, 0.5, 8.0, 2, tmp_path, kit.PFET_5V)
    x1, y1, x2, y2 = device.bbox
    assert (x2 - x1, y2 - y1) == pytest.approx(dev.outline(0.5, 8.0, 2, kit.PFET_5V), abs=1e-6)
