# -----------------------------------------------------------------------------
# test_layout_passives.py   MIM capacitor and resistor cells of the block
# -----------------------------------------------------------------------------

from types import SimpleNamespace

import klayout.db as db
import pytest

from ensemble_loops.flow import kit
from ensemble_loops.flow import layout as lay
from ensemble_loops.muldiv.design import block_design
from ensemble_loops.muldiv.layout import passives
from ensemble_loops.muldiv.layout.built import Port
from ensemble_loops.muldiv.sizing import area

CAPACITORS = ("C1", "C2", "C3")
RESISTORS  = ("R1", "R2")
TOLERANCE  = 1.0     # drawn against predicted outline (um)
UPPER      = (kit.MET3, kit.VIA2, kit.VIA3, kit.MET4, kit.VIA4, kit.MET5, kit.CAPM)


@pytest.fixture(scope="module")
def design():
    return block_design()


@pytest.fixture(scope="module")
def plan(design):
    return area.block_plan(design)


@pytest.fixture(scope="module")
def built(design, plan, tmp_path_factory):
    """Every passive cell, drawn once into one layout as the block draws them."""
    out = tmp_path_factory.mktemp("passives")
    layout = lay.new_layout()
    cells = {name: passives.capacitor_cell(layout, design, name, out) for name in CAPACITORS}
    cells.update({name: passives.resistor_cell(layout, design, name, out, plan)
                  for name in RESISTORS})
    return layout, cells


def square(x, y, side):
    return db.Region(lay.um_box(x - side / 2, y - side / 2, x + side / 2, y + side / 2))


def on_grid(value):
    return abs(value / kit.GRID - round(value / kit.GRID)) < 1e-6


# -----------------------------------------------------------------------------
# Outlines
# -----------------------------------------------------------------------------

@pytest.mark.magic
@pytest.mark.parametrize("name", CAPACITORS + RESISTORS)
def test_outline_against_prediction(built, plan, name):
    _, cells = built
    made = cells[name]
    predicted = next(cell for cell in plan.cells if name in cell.members)
    assert made.members == (name,)
    assert made.cell.name == f"{'cap' if name in CAPACITORS else 'res'}_{name}"
    assert lay.bbox_um(made.cell) == pytest.approx((0, 0, made.width, made.height), abs=1e-6)
    assert abs(made.width - predicted.width) <= TOLERANCE
    assert abs(made.height - predicted.height) <= TOLERANCE


@pytest.mark.magic
def test_equal_capacitors_share_one_device(built):
    layout, cells = built
    children = {name: [layout.cell(index).name for index in cells[name].cell.each_child_cell()]
                for name in CAPACITORS}
    assert children["C1"] == children["C2"] == ["mim_w20_l20"]
    assert children["C3"] == ["mim_w22p5_l22p5"]


# -----------------------------------------------------------------------------
# Capacitor ports and plates
# -----------------------------------------------------------------------------

@pytest.mark.magic
@pytest.mark.parametrize("name", CAPACITORS)
def test_capacitor_plates(built, design, name):
    _, cells = built
    made = cells[name]
    element = area.elements(design)[name][0]
    top, bottom = element.nets["c0"], element.nets["c1"]
    assert [port.net for port in made.ports] == [bottom]
    port = made.ports[0]
    assert on_grid(port.x) and on_grid(port.y)

    # landing on the plate's strip, clear of capm and the top plate
    capm = lay.region(made.cell, kit.CAPM)
    landing = square(port.x, port.y, passives.LANDING)
    stack = square(port.x, port.y, passives.STACK_PAD)
    assert (landing - lay.region(made.cell, kit.MET2)).is_empty()
    assert (stack - lay.region(made.cell, kit.MET3)).is_empty()
    assert (stack & capm).is_empty()
    plate, strip = made.top_metal
    assert plate[4] == top and strip[4] == bottom
    assert (stack - db.Region(lay.um_box(*strip[:4]))).is_empty()
    assert (stack & db.Region(lay.um_box(*plate[:4])).sized(lay.to_dbu(0.3))).is_empty()

    # top plate over the capm, nothing else on metal 4
    assert not (db.Region(lay.um_box(*plate[:4])) & capm).is_empty()
    drawn = db.Region([lay.um_box(*box[:4]) for box in made.top_metal])
    assert (lay.region(made.cell, kit.MET4) ^ drawn).is_empty()
    width, length = float(element.attrs["W"]), float(element.attrs["L"])
    box = capm.bbox()
    assert (box.width() * lay.DBU, box.height() * lay.DBU) == pytest.approx((width, length))


# -----------------------------------------------------------------------------
# Resistor ports and fingers
# -----------------------------------------------------------------------------

@pytest.mark.magic
@pytest.mark.parametrize("name", RESISTORS)
def test_resistor_ports(built, design, name):
    _, cells = built
    made = cells[name]
    element = area.elements(design)[name][0]
    assert [port.net for port in made.ports] == [element.nets["M"], element.nets["P"]]
    assert made.top_metal == []
    first, second = made.ports
    assert max(abs(first.x - second.x), abs(first.y - second.y)) >= 0.8
    for port in made.ports:
        assert on_grid(port.x) and on_grid(port.y)
        landing = square(port.x, port.y, passives.LANDING)
        assert (landing - lay.region(made.cell, kit.MET2)).is_empty()
        assert not (square(port.x, port.y, kit.VIA1_SIZE) & lay.region(made.cell, kit.VIA1)).is_empty()
        assert (square(port.x, port.y, kit.VIA1_SIZE) - lay.region(made.cell, kit.MET1)).is_empty()
    for pair in UPPER:
        assert lay.region(made.cell, pair).is_empty(), f"{name} draws layer {pair}"


@pytest.mark.magic
@pytest.mark.parametrize("name", RESISTORS)
def test_resistor_fingers_in_series(built, design, plan, name):
    _, cells = built
    made = cells[name]
    fingers, body = passives.fold(design, name, plan)
    assert lay.region(made.cell, kit.POLY).count() == fingers
    markers = [polygon.bbox() for polygon in lay.region(made.cell, kit.POLY_RES).each()]
    assert len(markers) == fingers
    assert all(box.height() * lay.DBU == pytest.approx(body) for box in markers)

    # one metal 1 piece per join, two for the free ends
    assert lay.region(made.cell, kit.MET1).count() == (fingers - 1) + 2


def test_fold_of_the_floorplan(design, plan):
    assert passives.fold(design, "R1", plan) == (9, 17.12)
    assert passives.fold(design, "R2", plan) == (2, 9.98)


def fake_plan(shape):
    return SimpleNamespace(cells=[SimpleNamespace(members=("R1",), shape=shape)])


@pytest.mark.parametrize("shape", ["5 fingers of 30.81 um", "4 fingers of 38.5 um"])
def test_fold_within_the_grid(design, shape):
    passives.fold(design, "R1", fake_plan(shape))


@pytest.mark.parametrize("shape, says", [
    ("5 fingers of 30.815 um", "do not make L = 154"),
    ("0 fingers of 30.8 um", "do not make"),
    ("5 rows", "is not 'N fingers of L um'"),
    ("", "is not 'N fingers of L um'"),
])
def test_fold_refuses(design, shape, says):
    with pytest.raises(lay.LayoutError, match=says):
        passives.fold(design, "R1", fake_plan(shape))


def test_fold_without_the_resistor(design):
    plan = SimpleNamespace(cells=[SimpleNamespace(members=("R2",), shape="1 fingers of 154 um")])
    with pytest.raises(lay.LayoutError, match="no cell of the floorplan holds R1"):
        passives.fold(design, "R1", plan)


@pytest.mark.parametrize("dx, dy, close", [(0.795, 0.0, True), (0.8, 0.0, False),
                                           (0.0, 0.795, True), (0.5, 0.8, False)])
def test_port_spacing(dx, dy, close):
    assert passives.too_close(Port("a", 0.0, 0.0), Port("b", dx, dy)) is close


# -----------------------------------------------------------------------------
# Names and garbled devices
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("function, name", [
    (passives.capacitor_cell, "C9"), (passives.capacitor_cell, "R1"),
    (passives.resistor_cell, "R7"), (passives.resistor_cell, "C1"),
    (passives.capacitor_cell, "MNA"),
])
def test_unknown_element(design, tmp_path, function, name):
    with pytest.raises(lay.LayoutError, match=f"named '{name}'"):
        function(lay.new_layout(), design, name, tmp_path)
    assert not (tmp_path / "magic").exists()


def test_unknown_element_views(design, tmp_path):
    with pytest.raises(lay.LayoutError, match="named 'C4'"):
        passives.subckt_text(design, "C4")
    with pytest.raises(lay.LayoutError, match="named 'x1'"):
        passives.write_views(design, "x1", tmp_path)


def test_cell_drawn_twice(design, tmp_path):
    layout = lay.new_layout()
    device = layout.create_cell("mim_w20_l20")
    lay.rect(device, kit.MET3, 0, 0, 1, 1)
    layout.create_cell("cap_C1")
    with pytest.raises(lay.LayoutError, match="cap_C1 is already"):
        passives.capacitor_cell(layout, design, "C1", tmp_path)


def garbled_capacitor(layout, strip=True, capm=True):
    """A stand-in for the generator's 20 um capacitor, with parts left out."""
    device = layout.create_cell("mim_w20_l20")
    lay.rect(device, kit.MET3, 0, 0, 21.86, 20.4)
    if capm:
        lay.rect(device, kit.CAPM, 0.2, 0.2, 20.2, 20.2)
    lay.rect(device, kit.MET4, 0.395, 0.395, 20.005, 20.005)
    if strip:
        lay.rect(device, kit.MET4, 21.36, 0.06, 21.84, 20.34)
    return device


@pytest.mark.parametrize("strip, capm, says", [
    (True, False, "expected one capm"),
    (False, True, "a metal 4 top plate and one metal 4 strip"),
    (True, True, "no via3 on the bottom plate"),
])
def test_garbled_capacitor(design, tmp_path, strip, capm, says):
    layout = lay.new_layout()
    garbled_capacitor(layout, strip, capm)
    with pytest.raises(lay.LayoutError, match=says):
        passives.capacitor_cell(layout, design, "C1", tmp_path)


def test_capacitor_strip_too_narrow(design, tmp_path):
    layout = lay.new_layout()
    device = layout.create_cell("mim_w20_l20")
    lay.rect(device, kit.MET3, 0, 0, 21.86, 20.4)
    lay.rect(device, kit.CAPM, 0.2, 0.2, 20.2, 20.2)
    lay.rect(device, kit.MET4, 0.395, 0.395, 20.005, 20.005)
    lay.rect(device, kit.MET4, 21.41, 0.06, 21.79, 20.34)
    lay.rect(device, kit.VIA3, 21.5, 10.1, 21.7, 10.3)
    with pytest.raises(lay.LayoutError, match="leaves the bottom plate's strip"):
        passives.capacitor_cell(layout, design, "C1", tmp_path)


def test_garbled_resistor(design, plan, tmp_path):
    fingers, body = passives.fold(design, "R1", plan)
    layout = lay.new_layout()
    device = layout.create_cell(f"xhigh_l{passives.text(body)}_nx{fingers}")
    for index in range(fingers):
        x = index * 0.83
        lay.rect(device, kit.POLY, x, 0, x + 0.35, body + 4.16)
        lay.rect(device, kit.MET1, x + 0.05, 0.03, x + 0.3, 2.135)
    with pytest.raises(lay.LayoutError, match=f"{fingers} poly fingers and {2 * fingers} metal 1 heads"):
        passives.resistor_cell(layout, design, "R1", tmp_path, plan)


# -----------------------------------------------------------------------------
# Views for signoff
# -----------------------------------------------------------------------------

def test_subckt_text(design):
    assert passives.subckt_text(design, "C1") == (
        ".subckt cap_C1 I_A VSS\n"
        "XC1 I_A VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 m=1\n.ends\n")
    assert passives.subckt_text(design, "R1") == (
        ".subckt res_R1 VSS r\n"
        "XR1 VSS r VSS sky130_fd_pr__res_xhigh_po_0p35 L=154 mult=1 m=1\n.ends\n")
    assert passives.subckt_text(design, "R2").splitlines()[:2] == [
        ".subckt res_R2 VDD ml", "XR2 VDD ml VSS sky130_fd_pr__res_xhigh_po_0p35 L=19.95 mult=1 m=1"]


@pytest.mark.magic
def test_capacitor_views(design, tmp_path):
    gds, spice = passives.write_views(design, "C3", tmp_path)
    assert spice.read_text().startswith(".subckt cap_C3 m ml\n")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    assert top.name == "cap_C3"
    texts = {pair: sorted(shape.text.string for shape in
                          top.shapes(layout.layer(*kit.LABEL[pair])).each())
             for pair in (kit.MET2, kit.MET4)}
    assert texts == {kit.MET2: ["ml"], kit.MET4: ["m"]}
    assert not db.Region(top.begin_shapes_rec(layout.layer(*kit.VIA2))).is_empty()
