# -----------------------------------------------------------------------------
# test_sizes.py   Predicted cell sizes against the drawn top cells
# -----------------------------------------------------------------------------

from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from ensemble_loops.__main__ import PRIMITIVES
from ensemble_loops.flow import kit
from ensemble_loops.flow.magic import draw_device
from ensemble_loops.muldiv.design import Design
from ensemble_loops.muldiv.sizing import shapes

ROOT = Path(__file__).resolve().parent.parent

# primitive, parameter set, cell name, and the reason of a known miss
SETS = [
    ("guard_ring",       "params/guard_ring.toml",             "guard_ring",             None),
    ("guard_ring",       "tests/cases/ring_wide.toml",         "guard_ring_wide",        None),
    ("guard_ring",       "tests/cases/ring_ptap.toml",         "guard_ring_ptap",        None),
    ("guard_ring",       "tests/cases/ring_ptap_wide.toml",    "guard_ring_ptap_wide",   None),
    ("guard_ring",       "tests/cases/ring_nwell.toml",        "guard_ring_nwell",       None),
    ("guard_ring",       "tests/cases/ring_nwell_wide.toml",   "guard_ring_nwell_wide",  None),
    ("guard_ring",       "tests/cases/ring_shared.toml",       "guard_ring_shared",      None),
    ("translinear_quad", "params/translinear_quad.toml",       "translinear_quad",       None),
    ("translinear_quad", "tests/cases/quad_unequal.toml",      "quad_unequal",           None),
    ("cascode_mirror",   "params/cascode_mirror.toml",         "cascode_mirror",         None),
    ("cascode_mirror",   "tests/cases/mirror_one_to_two.toml", "mirror_one_to_two",      None),
    ("trim_dac",         "params/trim_dac.toml",               "trim_dac",               None),
    ("trim_dac",         "tests/cases/dac_small.toml",         "trim_dac_small",         None),
    ("trim_dac",         "tests/cases/dac_padded.toml",        "trim_dac_padded",        None),
    ("trim_dac",         "tests/cases/dac_buffered.toml",      "trim_dac_buffered",      None),
]


def listed(sets):
    found = []
    for primitive, params, name, miss in sets:
        marks = [pytest.mark.xfail(reason=miss, strict=True)] if miss else []
        found.append(pytest.param(primitive, params, name, id=name, marks=marks))
    return found


def drawn_size(gds):
    """Width and height (um) of the one top cell of a GDS file."""
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds}: {len(tops)} top cells, expected one")
    box = tops[0].dbbox()
    if box.empty():
        raise ValueError(f"{gds}: the top cell {tops[0].name} holds no shapes")
    return round(box.width(), 6), round(box.height(), 6)


def within_grid(predicted, drawn):
    return all(abs(a - b) <= kit.GRID + 1e-9 for a, b in zip(predicted, drawn, strict=True))


def pin_boxes(gds):
    """Metal 2 pin boxes of the one top cell and the cell's outline, as klayout boxes (um)."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cells()[0]
    shapes = top.begin_shapes_rec(layout.layer(*kit.PIN[kit.MET2]))
    boxes = []
    while not shapes.at_end():
        boxes.append(shapes.shape().dbbox().transformed(shapes.dtrans()))
        shapes.next()
    return boxes, top.dbbox()


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Build a set's views once for the module; return its predicted and drawn size, the
    cell and its GDS file."""
    out = tmp_path_factory.mktemp("sizes")
    found = {}

    def build(primitive, params, name):
        if name not in found:
            cell = PRIMITIVES[primitive].from_file(ROOT / params)
            gds, _ = cell.build(out, name=name)
            found[name] = (cell.size(), drawn_size(gds), cell, gds)
        return found[name]
    return build


# -----------------------------------------------------------------------------
# Primitives
# -----------------------------------------------------------------------------

def test_every_primitive_is_listed():
    assert {primitive for primitive, _, _, _ in SETS} == set(PRIMITIVES)


@pytest.mark.magic
@pytest.mark.parametrize("primitive, params, name", listed(SETS))
def test_predicted_size_is_drawn(built, primitive, params, name):
    predicted, drawn, _, _ = built(primitive, params, name)
    assert within_grid(predicted, drawn), f"{name}: predicted {predicted} um, drawn {drawn} um"


# The block's floorplan leaves room for the via stacks past the one edge that
# holds the pins of the quad and the output array.
@pytest.mark.magic
@pytest.mark.parametrize("primitive, params, name", [
    ("translinear_quad", "params/translinear_quad.toml", "translinear_quad"),
    ("trim_dac", "params/trim_dac.toml", "trim_dac"),
    ("trim_dac", "tests/cases/dac_buffered.toml", "trim_dac_buffered"),
])
def test_pins_lie_along_the_upper_edge(built, primitive, params, name):
    _, _, cell, gds = built(primitive, params, name)
    pins, outline = pin_boxes(gds)
    assert len(pins) == len(cell.ports)
    middle = (outline.bottom + outline.top) / 2
    assert all(pin.bottom > middle for pin in pins), f"{name}: a pin lies in the lower half"


def test_pin_in_the_lower_half_is_found(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("pins")
    cell.shapes(layout.layer(*kit.MET1)).insert(db.Box(0, 0, 10000, 10000))
    pins = layout.layer(*kit.PIN[kit.MET2])
    cell.shapes(pins).insert(db.Box(1000, 9000, 1400, 9800))
    cell.shapes(pins).insert(db.Box(2000, 200, 2400, 1000))
    layout.write(str(tmp_path / "pins.gds"))
    boxes, outline = pin_boxes(tmp_path / "pins.gds")
    assert sorted(round(box.bottom, 3) for box in boxes) == [0.2, 9.0]
    assert (outline.bottom + outline.top) / 2 == pytest.approx(5.0)


# -----------------------------------------------------------------------------
# Devices of the block outside the primitives
# -----------------------------------------------------------------------------

def device_size(tmp_path, model, params):
    return drawn_size(draw_device(model, "device", params, tmp_path))


@pytest.mark.magic
@pytest.mark.parametrize("side", [8.0, 16.0])
def test_mim_capacitor(tmp_path, side):
    drawn = device_size(tmp_path, "sky130_fd_pr__cap_mim_m3_1", {"w": side, "l": side})
    assert within_grid(shapes.mim_size(side), drawn)


# Magic's driver takes no finger count for a resistor, so one finger is drawn
# and the spacing of more fingers is the generator's, 0.48 um.
@pytest.mark.magic
def test_resistor_of_one_finger(tmp_path):
    design = replace(Design(), squares=10.0 / 0.35)
    height = 10.0 + 2 * (shapes.RES_HEAD + shapes.RES_END)
    assert shapes.resistor_fold(design, height) == (1, 10.0)
    drawn = device_size(tmp_path, "sky130_fd_pr__res_xhigh_po_0p35",
                        {"w": 0.35, "l": 10.0, "guard": 0})
    assert within_grid(shapes.resistor_size(design, height), drawn)


# -----------------------------------------------------------------------------
# The comparison itself
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("drawn, met", [((10.005, 5.0), True), ((10.0051, 5.0), False),
                                        ((9.995, 5.0), True), ((9.9949, 5.0), False),
                                        ((10.0, 4.9949), False)])
def test_one_grid_just_past(drawn, met):
    assert within_grid((10.0, 5.0), drawn) is met


def test_missing_size_fails():
    with pytest.raises(ValueError):
        within_grid((10.0,), (10.0, 5.0))


def test_missing_gds_fails(tmp_path):
    with pytest.raises(RuntimeError):
        drawn_size(tmp_path / "none.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "bad.gds"
    path.write_bytes(b"not a stream file")
    with pytest.raises(RuntimeError):
        drawn_size(path)


def test_empty_top_cell_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("empty")
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(ValueError, match="no shapes"):
        drawn_size(tmp_path / "empty.gds")


def test_two_top_cells_fail(tmp_path):
    layout = db.Layout()
    for name in ("first", "second"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*kit.MET1)).insert(db.Box(0, 0, 100, 100))
    layout.write(str(tmp_path / "two.gds"))
    with pytest.raises(ValueError, match="2 top cells"):
        drawn_size(tmp_path / "two.gds")
