# -----------------------------------------------------------------------------
# test_placement.py   Rows, shared rings and gradient of the quad
# -----------------------------------------------------------------------------

import klayout.db as db
import pytest

from ensemble_loops.flow import kit
from ensemble_loops.flow.params import load
from ensemble_loops.flow.placement import (DUMMY, PlacementError, gradient_residue, group,
                                           parse_order, place)
from ensemble_loops.primitives import guard_ring, translinear_quad
from ensemble_loops.primitives.translinear_quad import DEVICES, MINUS, PLUS, TranslinearQuad
from conftest import drawn

BLOCK_ORDER = ["A C C A", "OUT B B OUT"]
WIDTHS = {"A": 3.0, "B": 3.0, "C": 5.0, "OUT": 2.0, DUMMY: 1.0}


@pytest.fixture
def quad_params(cases):
    return load(cases / "quad_base.toml", "translinear_quad", translinear_quad.SCHEMA)


def residue(order, widths):
    rings = place(parse_order(order, DEVICES), widths, 4.0, 0.2, 10.0, 20.0)
    return gradient_residue([slot for ring in rings for slot in ring.slots], PLUS, MINUS)


# -----------------------------------------------------------------------------
# Order
# -----------------------------------------------------------------------------

def test_block_order_rows():
    assert parse_order(BLOCK_ORDER, DEVICES) == [["A", "C", "C", "A"], ["OUT", "B", "B", "OUT"]]


@pytest.mark.parametrize("order, message", [
    (["A C C A", "OUT B B OUT OUT"], "ragged"),
    (["A C C A OUT", "OUT B B"], "ragged"),
    (["A C C A", "OUT B B D"], "'D'"),
    (["A C C A", "OUT B b OUT"], "'b'"),
    (["A C C A", "OUT B A OUT"], "B has 1 unit,"),
    (["A C C A", "OUT OUT OUT OUT"], "B has 0 units"),
    (["A C C A", "  "], "row 2 is empty"),
    (["A B C OUT"] * 17, "A has 17 units"),
])
def test_bad_order(order, message):
    with pytest.raises(PlacementError, match=message):
        parse_order(order, DEVICES)


def test_unit_counts_at_limit():
    assert len(parse_order(["A B C OUT"] * 16, DEVICES)) == 16
    assert len(parse_order(["A B C OUT", "OUT C B A"], DEVICES)) == 2


@pytest.mark.parametrize("names, rings", [
    (["A", "C", "C", "A"], [[DUMMY, "A"], ["C", "C"], ["A", DUMMY]]),
    (["A", "A", "C", "C"], [[DUMMY, "A", "A"], ["C", "C", DUMMY]]),
    (["A", "B", "A"], [[DUMMY, "A"], ["B"], ["A", DUMMY]]),
    (["A"], [[DUMMY, "A", DUMMY]]),
    (["A", "A"], [[DUMMY, "A", "A", DUMMY]]),
])
def test_runs_share_a_ring(names, rings):
    assert group(names) == rings


def test_positions_in_a_row():
    rings = place([["A", "C", "C", "A"]], WIDTHS, 4.0, 0.2, 10.0, 20.0)
    assert [ring.owner for ring in rings] == ["A", "C", "A"]
    assert [(slot.name, slot.x) for slot in rings[0].slots] == [(DUMMY, 0.0), ("A", 1.2)]
    assert [slot.x for slot in rings[1].slots] == [14.2, 19.4]
    assert rings[1].box == (14.2, 0.0, 24.4, 4.0)
    assert rings[2].box[0] == 34.4
    assert [slot.owner for slot in rings[2].slots] == ["A", "A"]


def test_rows_from_the_top():
    rings = place([["A", "B"], ["C", "OUT"]], WIDTHS, 4.0, 0.2, 10.0, 20.0)
    assert {ring.owner: ring.box[1] for ring in rings} == {"A": 20.0, "B": 20.0, "C": 0.0,
                                                          "OUT": 0.0}


# -----------------------------------------------------------------------------
# Gradient
# -----------------------------------------------------------------------------

EQUAL = dict.fromkeys(DEVICES, 3.0) | {DUMMY: 1.0}


@pytest.mark.parametrize("order", [
    BLOCK_ORDER,
    ["A C OUT B B OUT C A"],
    ["A C", "OUT B", "B OUT", "C A"],
    ["A C OUT B", "B OUT C A"],
])
@pytest.mark.parametrize("widths", [EQUAL, WIDTHS])
def test_gradient_cancels(order, widths):
    assert residue(order, widths) == pytest.approx((0.0, 0.0), abs=1e-9)


def test_unequal_widths_count():
    # cancels with equal units only: the residue is half of (B + OUT) - (A + C)
    order = ["A C OUT B", "OUT B A C"]
    assert residue(order, EQUAL) == pytest.approx((0.0, 0.0), abs=1e-9)
    assert residue(order, WIDTHS) == pytest.approx(((3.0 + 2.0 - 3.0 - 5.0) / 2, 0.0))


@pytest.mark.parametrize("order, axis", [
    (["A B C OUT", "A B C OUT"], 0),
    (["A B A B", "C OUT C OUT"], 1),
    (["A A C C", "B B OUT OUT"], 0),
])
def test_gradient_left_over(order, axis):
    assert abs(residue(order, EQUAL)[axis]) > 1.0


# -----------------------------------------------------------------------------
# Drawn layout
# -----------------------------------------------------------------------------

def diff_boxes(region):
    return sorted((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)
                  for box in (polygon.bbox() for polygon in region(kit.DIFF).each()))


@pytest.mark.magic
@pytest.mark.parametrize("case, order", [
    ("quad_base.toml", None),
    ("quad_unequal.toml", None),
    ("quad_base.toml", ["A C", "OUT B", "B OUT", "C A"]),
    ("quad_unequal.toml", ["A C OUT B B OUT C A"]),
])
def test_built_layout(tmp_path, cases, case, order):
    params = load(cases / case, "translinear_quad", translinear_quad.SCHEMA)
    quad = TranslinearQuad(dict(params, order=order or params["order"]))
    gds, _ = quad.build(tmp_path)
    top, region = drawn(gds)

    # outline as predicted
    box = top.dbbox()
    assert (box.width(), box.height()) == pytest.approx(quad.size(), abs=0.005)

    # one diffusion per slot, where the plan puts it
    edge = kit.NFET_5V_EDGE
    expected = {}
    for slot in quad.plan.slots:
        x1 = slot.x + translinear_quad.LEFT_ROOM + edge
        corner = (round(x1, 3), round(slot.y + edge, 3))
        expected[corner] = slot
    found = diff_boxes(region)
    assert len(found) == len(expected)
    centres = []
    for x1, y1, x2, y2 in found:
        slot = expected[(round(x1, 3), round(y1, 3))]
        assert y2 - y1 == pytest.approx(quad.params["finger_w"], abs=1e-6)
        centres.append((slot.name, ((x1 + x2) / 2, (y1 + y2) / 2)))

    # gradient from the drawn centres
    for axis in (0, 1):
        mean = {name: sum(c[axis] for n, c in centres if n == name)
                / sum(1 for n, _ in centres if n == name) for name in DEVICES}
        assert mean["A"] + mean["B"] == pytest.approx(mean["C"] + mean["OUT"], abs=1e-6)

    # one deep n-well, and in it one p-well per ring around exactly that ring's slots
    assert region(kit.DNWELL).count() == 1
    pwells = list((region(kit.DNWELL) - region(kit.NWELL)).each())
    assert len(pwells) == len(quad.plan.rings)
    for ring in quad.plan.rings:
        x1, y1, x2, y2 = ring.box
        inside = [well for well in pwells if well.bbox().contains(
            db.Point(round((x1 + x2) * 500), round((y1 + y2) * 500)))]
        assert len(inside) == 1
        held = region(kit.DIFF) & db.Region(inside[0])
        assert held.count() == len(ring.slots)
    assert (region(kit.DIFF) - region(kit.DNWELL) + (region(kit.DIFF) & region(kit.NWELL))).is_empty()


def uncovered(gds, reach):
    """Diffusion area (um2) farther than reach from every p+ tap contact in a deep n-well."""
    _, region = drawn(gds)
    contacts = region(kit.LICON) & region(kit.TAP) & region(kit.PSDM) & region(kit.DNWELL)
    grow = round(reach * 1000)
    return (region(kit.DIFF) - contacts.sized(grow, grow, 5)).area() / 1e6


@pytest.mark.magic
@pytest.mark.parametrize("case", ["quad_base.toml", "quad_unequal.toml"])
def test_every_diffusion_within_reach(tmp_path, cases, case):
    gds, _ = TranslinearQuad.from_file(cases / case).build(tmp_path)
    assert uncovered(gds, kit.LATCHUP_REACH) == 0.0


@pytest.mark.magic
def test_reach_at_the_limit(tmp_path, quad_params):
    # fingers of 27.41 um put the middle of every ring 14.8975 um from the contacts
    gds, _ = TranslinearQuad(dict(quad_params, finger_w=27.41)).build(tmp_path)
    assert uncovered(gds, 14.898) == 0.0
    assert uncovered(gds, 14.897) > 0.0


def test_block_size_from_the_rules(quad_params, monkeypatch):
    from ensemble_loops.flow import device
    monkeypatch.setattr(device, "generate", lambda *args: pytest.fail("drew a device"))

    # holes of 30.0, 48.32 and 30.0 um, 3.95 um apart, then the column lines; two
    # rows 17.995 um apart, set by the seven tracks that start 0.4 um over the p+ tap
    ring, outside = 2.84, 1.0 + 0.41 + 0.3
    row = 30.0 + 3.95 + 48.32 + 3.95 + 30.0
    columns = 1.0 + 13 * 0.8 + 0.4
    top = 10.945 + 1.01 + 0.4 + 6 * 0.8 + 1.0
    width, height = TranslinearQuad(quad_params).size()
    assert width == pytest.approx(outside + ring + row + ring + columns + outside, abs=1e-6)
    assert height == pytest.approx(outside + ring + 17.995 + top + outside, abs=1e-6)


@pytest.mark.parametrize("case, order", [
    ("quad_base.toml", None),
    ("quad_unequal.toml", None),
    ("quad_base.toml", ["A C", "OUT B", "B OUT", "C A"]),
    ("quad_unequal.toml", ["A C OUT B B OUT C A"]),
])
def test_holes_part_by_the_strip(cases, case, order):
    params = load(cases / case, "translinear_quad", translinear_quad.SCHEMA)
    quad = TranslinearQuad(dict(params, order=order or params["order"]))
    holes = quad.plan.holes
    assert guard_ring.check_holes([list(hole) for hole in holes]) == holes
    gaps = [guard_ring.separation(a, b) for a, b in zip(holes, holes[1:]) if a[1] == b[1]]
    assert gaps and all(gap == pytest.approx(guard_ring.STRIP, abs=1e-9) for gap in gaps)

    # the outline holds the shared ring, the column lines and the substrate tap
    width, height = guard_ring.shared_size(holes)
    assert quad.size()[0] > width and quad.size()[1] > height
