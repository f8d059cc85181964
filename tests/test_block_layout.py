# -----------------------------------------------------------------------------
# test_block_layout.py   Whole layout of the multiplier/divider
# -----------------------------------------------------------------------------

import klayout.db as db
import pytest

from ensemble_loops.flow import kit
from ensemble_loops.flow import layout as lay
from ensemble_loops.muldiv.design import block_design
from ensemble_loops.muldiv.layout import block
from ensemble_loops.muldiv.layout.built import Built, Port
from ensemble_loops.muldiv.sizing import area, floorplan

pytestmark = pytest.mark.magic


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("block")
    gds, plan, buses = block.build(block_design(), folder)
    layout = db.Layout()
    layout.read(str(gds))
    return layout, plan, buses


def labels(layout, pair):
    top = layout.top_cell()
    return {shape.text.string: shape.text.trans.disp
            for shape in top.shapes(layout.layer(*pair)).each() if shape.is_text()}


def test_pins_are_labelled_on_metal_5_at_the_edge(drawn):
    layout, plan, _ = drawn
    found = labels(layout, kit.LABEL[kit.MET5])
    assert set(found) == set(block.PINS) | set(block.PROBED)
    for point in (found[net] for net in block.PINS):
        x = point.x * lay.DBU
        assert min(x, plan.width - x) <= block.PIN_SIZE


def test_each_net_between_cells_has_one_bus(drawn):
    _, plan, buses = drawn
    inner = block.inner_nets(plan, block_design())
    assert {"k1", "k2", "s2"} <= inner
    assert not inner & set(buses)
    assert {"g", "m", "a", "c", "d_o", "vk"} <= set(buses)


def test_cells_keep_their_predicted_sizes(drawn):
    _, plan, _ = drawn
    predicted = {cell.name: (cell.width, cell.height)
                 for cell in area.block_plan(block_design()).cells}
    assert {cell.name: (cell.width, cell.height) for cell in plan.cells} == predicted


def test_outline_holds_the_area_limit(drawn):
    _, plan, _ = drawn
    assert plan.width * plan.height <= 30000


# -----------------------------------------------------------------------------
# Order of a row
# -----------------------------------------------------------------------------

def cell(name, width, height=10.0, well="nwell"):
    return floorplan.Cell(name, width, height, well)


def made(name, width, ports=(), plate=False, height=10.0):
    top = [(0.0, 0.0, width, height, "p")] if plate else []
    return Built(None, width, height, [Port(net, x, y) for net, x, y in ports], top, (name,))


def test_plate_moves_off_the_pins_below_it_from_either_order():
    built = {"array": made("array", 40.0, [("a", 5.0, 9.8), ("b", 6.0, 9.8)]),
             "cap": made("cap", 10.0, plate=True),
             "other": made("other", 10.0)}
    lower = [[[(cell("array", 40.0), False)]]]
    cap, other = [(cell("cap", 10.0), False)], [(cell("other", 10.0), False)]
    for row in ([cap, other], [other, cap]):
        plan = block.reordered(lower + [row], built)
        plate = next(placed for placed in plan.placed if placed.cell.name == "cap")
        assert plate.x > 10.0
        assert block.blocked(plan, built) == 0


def test_blocked_counts_pins_under_a_plate():
    built = {"array": made("array", 40.0, [("a", 5.0, 9.8), ("b", 30.0, 9.8)]),
             "cap": made("cap", 10.0, plate=True)}
    plan = floorplan.place([[[(cell("array", 40.0), False)]], [[(cell("cap", 10.0), False)]]])
    assert block.blocked(plan, built) == 1


# -----------------------------------------------------------------------------
# Starts and pins
# -----------------------------------------------------------------------------

def test_plate_start_only_where_no_stack_reaches():
    plates = [(0.0, 0.0, 10.0, 10.0, "a"), (20.0, 0.0, 30.0, 10.0, "b")]
    ports = [("b", 25.0, 5.0, 1)]
    assert block.plate_starts(plates, ports) == [("a", 5.0, 5.0)]


def test_pin_without_a_port_fails():
    ports = [(net, 10.0, 10.0, 1) for net in block.PINS if net != "TRIM2"]
    with pytest.raises(lay.LayoutError, match="pin TRIM2 reaches no port"):
        block.pin_edges(ports, 100.0)


def test_pin_leaves_by_the_nearer_edge_either_way():
    ports = [(net, 10.0, 10.0, 1) for net in block.PINS]
    assert set(block.pin_edges(ports, 100.0).values()) == {"left"}
    ports = [(net, 90.0, 10.0, 1) for net in block.PINS]
    assert set(block.pin_edges(ports, 100.0).values()) == {"right"}


def test_label_off_its_pin_fails(tmp_path):
    layout = lay.new_layout()
    top = layout.create_cell("translinear_quad")
    lay.rect(top, kit.MET2, 0.0, 0.0, 0.4, 2.0)
    lay.rect(top, kit.PIN[kit.MET2], 0.0, 1.4, 0.4, 2.0)
    text = db.Text("D_A", db.Trans(db.Point(lay.to_dbu(3.0), lay.to_dbu(1.7))))
    top.shapes(layout.layer(*kit.LABEL[kit.MET2])).insert(text)
    gds = tmp_path / "quad.gds"
    layout.write(str(gds))
    with pytest.raises(lay.LayoutError, match="label D_A lies on no metal 2 pin"):
        block.imported(lay.new_layout(), gds, "translinear_quad", "x1", block_design())


def test_unknown_cell_of_the_floorplan_fails(tmp_path):
    with pytest.raises(lay.LayoutError, match="no drawing for cell"):
        block.build(block_design(), tmp_path, only={})
