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


# -----------------------------------------------------------------------------
# Cascode in its own n-well ring
# -----------------------------------------------------------------------------

def drawn_cascode(tmp_path, down):
    # The layout is returned as well, since a cell dies with its layout.
    layout = lay.new_layout()
    cell = layout.create_cell("cascode")
    device = unit_rows.generated(layout, 10.0, 2.0, 4, tmp_path, kit.PFET_5V)
    width, height = dev.outline(10.0, 2.0, 4, kit.PFET_5V)
    box = (0.0, 0.0, lay.snap(width + unit_rows.CASCODE_LEFT),
           lay.snap(height + unit_rows.CASCODE_TOP))
    return layout, cell, box, unit_rows.cascode(cell, device, box, 0.4, down=down)


@pytest.mark.magic
@pytest.mark.parametrize("down", [False, True])
def test_cascode_bars(tmp_path, down):
    layout, cell, box, points = drawn_cascode(tmp_path, down)
    (x_drain, y_drain), (x_gate, _), (x_body, y_source) = (points[role] for role in "DGS")
    assert (y_drain < y_source) == down
    assert x_gate < x_drain < box[2] < x_body
    reach = unit_rows.GATE_REACH if down else 0.0
    assert x_gate == pytest.approx(unit_rows.CASCODE_LEFT - 0.1 - reach)

    # the source bar reaches the n+ tap, which ties the body
    taps = lay.region(cell, kit.TAP)
    assert taps.interacting(db.Region(lay.um_box(x_body - 0.01, y_source - 0.01,
                                                 x_body + 0.01, y_source + 0.01))).count() == 1


# A stub leaves each point in metal 2, down to the band under the ring or up
# past it. Only the direction the bars were drawn for keeps the three apart.
@pytest.mark.magic
@pytest.mark.parametrize("down, leave_down, apart", [
    (True, True, True), (True, False, False), (False, False, True), (False, True, False),
])
def test_cascode_stubs_leave_one_way(tmp_path, down, leave_down, apart):
    layout, cell, box, points = drawn_cascode(tmp_path, down)
    end = box[1] - 3.0 if leave_down else box[3] + 3.0
    for x, y in points.values():
        lay.rect(cell, kit.MET2, x - 0.2, min(y, end), x + 0.2, max(y, end))
    assert (metal(cell, kit.MET2).count() == 3) == apart
