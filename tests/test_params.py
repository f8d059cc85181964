# -----------------------------------------------------------------------------
# test_params.py   Parameter set checks of the primitives
# -----------------------------------------------------------------------------

import klayout.db as db
import pytest

from ensemble_loops.__main__ import main
from ensemble_loops.flow.params import Field, ParameterError, check, load
from ensemble_loops.primitives import guard_ring, translinear_quad
from ensemble_loops.primitives.guard_ring import GuardRing
from ensemble_loops.primitives.translinear_quad import TranslinearQuad


@pytest.fixture
def quad_params(cases):
    return load(cases / "quad_base.toml", "translinear_quad", translinear_quad.SCHEMA)


def quad(params):
    return TranslinearQuad(check(params, translinear_quad.SCHEMA, "translinear_quad"))


# -----------------------------------------------------------------------------
# Values just past each limit
# -----------------------------------------------------------------------------

FINGER_KEYS = ["fingers_a", "fingers_b", "fingers_c", "fingers_out", "dummy_fingers"]

QUAD_PAST = [
    ("l", 0.49),
    ("l", 20.01),
    ("finger_w", 1.49),
    ("finger_w", 100.01),
    ("order", []),
    ("order", ["A B C OUT", "OUT C B A"] * 8 + ["A B C OUT"]),
] + [(key, 0) for key in FINGER_KEYS] + [(key, 65) for key in FINGER_KEYS]


@pytest.mark.parametrize("key, value", QUAD_PAST)
def test_quad_value_past_limit(quad_params, key, value):
    params = dict(quad_params)
    params[key] = value
    with pytest.raises(ParameterError) as error:
        quad(params)
    assert error.value.key == f"translinear_quad.{key}"


# Fingers of 100 um make the rings taller than wide, so few fingers keep them narrow.
NARROW = {"fingers_a": 4, "fingers_b": 4, "fingers_c": 4, "fingers_out": 4, "dummy_fingers": 1}

QUAD_AT = [
    {"l": 0.5},
    {"l": 20.0, **dict.fromkeys(FINGER_KEYS, 1)},
    {"finger_w": 1.5},
    {"finger_w": 100.0, **NARROW},
    {"order": ["A B C OUT OUT C B A"]},
    {"order": ["A B C OUT", "OUT C B A"] * 8},
    dict.fromkeys(FINGER_KEYS, 1),
    {"finger_w": 1.5, "dummy_fingers": 64},
    {"finger_w": 1.5, "fingers_a": 64},
]


@pytest.mark.parametrize("change", QUAD_AT)
def test_quad_value_at_limit(quad_params, change):
    quad(dict(quad_params, **change))


def test_bool_is_not_a_count(quad_params):
    with pytest.raises(ParameterError, match="translinear_quad.fingers_a"):
        check(dict(quad_params, fingers_a=True), translinear_quad.SCHEMA, "translinear_quad")


@pytest.mark.parametrize("key, value", [("width", 1.995), ("height", 1.995),
                                        ("width", 400.005), ("type", "p_tap")])
def test_ring_value_past_limit(key, value):
    params = {"type": "deep_nwell", "width": 4.0, "height": 4.0, key: value}
    with pytest.raises(ParameterError) as error:
        check(params, guard_ring.SCHEMA, "guard_ring")
    assert error.value.key == f"guard_ring.{key}"


# -----------------------------------------------------------------------------
# Lists
# -----------------------------------------------------------------------------

ROWS = Field(list, low=1, high=3, item=Field(str))


def test_list_is_checked_item_by_item():
    assert ROWS.check("cell.rows", ["A B", "C"]) == ["A B", "C"]
    assert ROWS.check("cell.rows", ["A"] * 3) == ["A"] * 3
    assert Field(list).check("cell.rows", [1, "x"]) == [1, "x"]


@pytest.mark.parametrize("value, message", [
    ("A B", "expected list, got str"),
    ({"row": "A"}, "expected list, got dict"),
    ([], "0 items, below the lower limit 1"),
    (["A"] * 4, "4 items, above the upper limit 3"),
    (["A", 3], "item 2: expected str, got int"),
    ([["A"]], "item 1: expected str, got list"),
])
def test_bad_list(value, message):
    with pytest.raises(ParameterError, match=message) as error:
        ROWS.check("cell.rows", value)
    assert error.value.key == "cell.rows"


def test_item_limits_reach_the_items():
    counts = Field(list, item=Field(int, low=1, high=4))
    assert counts.check("cell.counts", [1, 4]) == [1, 4]
    with pytest.raises(ParameterError, match="item 3: 5 is above") as error:
        counts.check("cell.counts", [1, 4, 5])
    assert error.value.key == "cell.counts"


# -----------------------------------------------------------------------------
# Optional keys
# -----------------------------------------------------------------------------

SPACING = {
    "width": Field(float, low=1.0, high=4.0),
    "gap":   Field(float, low=0.5, high=2.0, grid=0.005, default=1.0),
    "count": Field(int, low=0, high=8, default=None),
}


def test_default_fills_a_missing_key():
    assert check({"width": 2.0}, SPACING, "cell") == {"width": 2.0, "gap": 1.0, "count": None}


@pytest.mark.parametrize("table", [{"gap": 1.0}, {"gap": 1.0, "count": 2}, {}])
def test_key_without_default_still_required(table):
    with pytest.raises(ParameterError, match="missing") as error:
        check(table, SPACING, "cell")
    assert error.value.key == "cell.width"


@pytest.mark.parametrize("key, value", [("gap", 0.5), ("gap", 2.0), ("gap", 1), ("count", 0),
                                        ("count", 8)])
def test_given_key_overrides_the_default(key, value):
    checked = check({"width": 2.0, key: value}, SPACING, "cell")
    assert checked[key] == value and type(checked[key]) is SPACING[key].kind


@pytest.mark.parametrize("key, value, message", [
    ("gap", 0.49, "below the lower limit"), ("gap", 2.01, "above the upper limit"),
    ("gap", 1.002, "grid"), ("gap", "1.0", "expected float"), ("count", -1, "below"),
    ("count", 9, "above"), ("count", 2.0, "expected int"), ("count", True, "expected int"),
])
def test_given_key_is_still_checked(key, value, message):
    with pytest.raises(ParameterError, match=message) as error:
        check({"width": 2.0, key: value}, SPACING, "cell")
    assert error.value.key == f"cell.{key}"


def test_defaults_leave_unknown_keys_refused():
    with pytest.raises(ParameterError, match="unknown key") as error:
        check({"width": 2.0, "gaps": 1.0}, SPACING, "cell")
    assert error.value.key == "cell.gaps"


# -----------------------------------------------------------------------------
# Order
# -----------------------------------------------------------------------------

ORDER_BAD = [
    (["A C C A", "OUT B B OUT OUT"], "ragged"),
    (["A C C A", "OUT B B D"], "'D'"),
    (["A C C A", "OUT B A OUT"], "B has 1 unit,"),
    (["A C C A", ""], "row 2 is empty"),
    (["A " * 9 + "B C OUT", "A " * 8 + "B C OUT B"], "A has 17 units"),
    (["A A B B", "C C OUT OUT"], "linear gradient"),
    (["A B C OUT", "A B C OUT"], "linear gradient"),
    (["A B A B", "C OUT C OUT"], "linear gradient"),
]


@pytest.mark.parametrize("order, message", ORDER_BAD)
def test_bad_order(quad_params, order, message):
    with pytest.raises(ParameterError, match=message) as error:
        quad(dict(quad_params, order=order))
    assert error.value.key == "translinear_quad.order"


def test_gradient_with_unequal_devices(quad_params):
    # cancels at equal widths, and not once C has one finger more than the rest
    order = ["A C OUT B", "OUT B A C"]
    quad(dict(quad_params, order=order))
    with pytest.raises(ParameterError, match="linear gradient") as error:
        quad(dict(quad_params, order=order, fingers_c=11))
    assert error.value.key == "translinear_quad.order"
    quad(dict(quad_params, fingers_a=12, fingers_b=12, fingers_c=16, fingers_out=9))


def test_device_widths(quad_params):
    unequal = quad(dict(quad_params, fingers_a=12, fingers_b=12, fingers_c=16, fingers_out=9))
    widths = [unequal.total_w(name) for name in translinear_quad.DEVICES]
    assert widths == [240.0, 240.0, 320.0, 180.0]
    assert widths[0] * widths[1] == widths[2] * widths[3]


# -----------------------------------------------------------------------------
# Drawing grid
# -----------------------------------------------------------------------------

# each grid point is taken, and 1 nm to either side of it is refused; the
# device sizes lie on the 10 nm grid of Magic's generator, so 5 nm off is too
GRID_POINTS = {
    ("guard_ring", "width"):             4.595,
    ("guard_ring", "height"):            8.290,
    ("translinear_quad", "l"):           1.01,
    ("translinear_quad", "finger_w"):    4.59,
}
OFFSETS = [-0.001, 0.001, 0.002, 0.004]
OFF_GRID = ([(primitive, key, offset) for primitive, key in sorted(GRID_POINTS)
             for offset in OFFSETS]
            + [("translinear_quad", key, offset) for key in ("l", "finger_w")
               for offset in (-0.005, 0.005, 0.009)])


def grid_params(primitive, quad_params):
    if primitive == "guard_ring":
        return guard_ring.SCHEMA, {"type": "deep_nwell", "width": 4.0, "height": 4.0}
    return translinear_quad.SCHEMA, dict(quad_params)


@pytest.mark.parametrize("primitive, key", sorted(GRID_POINTS))
def test_value_on_the_grid(quad_params, primitive, key):
    schema, params = grid_params(primitive, quad_params)
    params[key] = GRID_POINTS[(primitive, key)]
    checked = check(params, schema, primitive)
    if primitive == "translinear_quad":
        TranslinearQuad(checked)


@pytest.mark.parametrize("primitive, key, offset", OFF_GRID)
def test_value_off_the_grid(quad_params, primitive, key, offset):
    schema, params = grid_params(primitive, quad_params)
    params[key] = round(GRID_POINTS[(primitive, key)] + offset, 6)
    with pytest.raises(ParameterError, match="grid") as error:
        check(params, schema, primitive)
    assert error.value.key == f"{primitive}.{key}"


def test_grid_sees_no_binary_rounding():
    # 4.595 / 0.005 is 918.9999999999999 in binary floating point
    ring = {"type": "deep_nwell", "width": 4.595, "height": 37.205}
    assert check(ring, guard_ring.SCHEMA, "guard_ring") == ring


# -----------------------------------------------------------------------------
# Latch-up reach of the p+ tap
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("width, height, key", [
    (28.365, 60.0, "width"),
    (60.0, 28.365, "height"),
    (28.37, 28.365, "height"),
    (28.365, 28.37, "width"),
])
def test_ring_short_side_past_reach(width, height, key):
    params = {"type": "deep_nwell", "width": width, "height": height}
    with pytest.raises(ParameterError, match="LU.2.1") as error:
        GuardRing(check(params, guard_ring.SCHEMA, "guard_ring"))
    assert error.value.key == f"guard_ring.{key}"


@pytest.mark.parametrize("width, height", [(28.36, 400.0), (400.0, 28.36)])
def test_ring_short_side_at_reach(width, height):
    GuardRing({"type": "deep_nwell", "width": width, "height": height})


# The short side of a ring's clear box is its height, finger_w + 0.945 um, or
# for a narrow ring its width, named by the fingers of its widest slot.
TALL = {"finger_w": 40.0, "fingers_a": 1, "fingers_out": 1, "dummy_fingers": 1}

QUAD_REACH = [
    ({"finger_w": 27.41}, None),                                         # 28.355 um high
    ({"finger_w": 27.42}, "finger_w"),                                   # 28.365 um high
    ({**TALL, "l": 6.17, "fingers_b": 2, "fingers_c": 2}, None),         # C C 28.36 um wide
    ({**TALL, "l": 6.18, "fingers_b": 2, "fingers_c": 2}, "fingers_c"),  # C C 28.40 um wide
    ({**TALL, "fingers_b": 4, "fingers_c": 4, "dummy_fingers": 10}, None),             # 27.71 um
    ({**TALL, "fingers_b": 4, "fingers_c": 4, "dummy_fingers": 11}, "dummy_fingers"),  # 30.0 um
]


@pytest.mark.parametrize("change, key", QUAD_REACH)
def test_quad_ring_reach(quad_params, change, key):
    params = dict(quad_params, **change)
    if key is None:
        quad(params)
        return
    with pytest.raises(ParameterError, match="LU.2.1") as error:
        quad(params)
    assert error.value.key == f"translinear_quad.{key}"


# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------

QUAD_FILES = [
    ("quad_garbled.toml", "translinear_quad"),
    ("quad_unknown_key.toml", "translinear_quad.finger_pitch"),
    ("quad_wrong_type.toml", "translinear_quad.fingers_a"),
    ("quad_missing_key.toml", "translinear_quad.order"),
    ("quad_off_grid_length.toml", "translinear_quad.l"),
    ("quad_latchup.toml", "translinear_quad.finger_w"),
    ("quad_order_ragged.toml", "translinear_quad.order"),
    ("quad_order_unknown.toml", "translinear_quad.order"),
    ("quad_order_one_unit.toml", "translinear_quad.order"),
    ("quad_order_gradient.toml", "translinear_quad.order"),
    ("quad_order_not_list.toml", "translinear_quad.order"),
]


@pytest.mark.parametrize("case, key", QUAD_FILES + [("no_such_file.toml", "translinear_quad")])
def test_quad_bad_file(cases, case, key):
    with pytest.raises(ParameterError) as error:
        TranslinearQuad.from_file(cases / case)
    assert error.value.key == key


@pytest.mark.parametrize("case, key", [
    ("ring_short_length.toml", "guard_ring.width"),
    ("ring_off_grid.toml", "guard_ring.width"),
    ("ring_off_grid_height.toml", "guard_ring.height"),
    ("ring_latchup.toml", "guard_ring.height"),
    ("ring_wrong_type.toml", "guard_ring.type"),
    ("quad_unknown_key.toml", "guard_ring"),
])
def test_ring_bad_file(cases, case, key):
    with pytest.raises(ParameterError) as error:
        GuardRing.from_file(cases / case)
    assert error.value.key == key


@pytest.mark.parametrize("primitive, case, key", [
    ("guard_ring", "ring_off_grid.toml", "guard_ring.width"),
    ("guard_ring", "ring_off_grid_height.toml", "guard_ring.height"),
    ("guard_ring", "ring_latchup.toml", "guard_ring.height"),
] + [("translinear_quad", case, key) for case, key in QUAD_FILES])
def test_bad_set_writes_nothing(cases, tmp_path, capsys, primitive, case, key):
    out = tmp_path / "build"
    status = main([primitive, str(cases / case), "--out", str(out)])
    assert status == 2
    assert not out.exists()
    assert f"bad parameter {key}" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["", "1ring", "ring wide", "ring/wide"])
def test_cell_name_refused(cases, tmp_path, name):
    out = tmp_path / "build"
    with pytest.raises(SystemExit) as stop:
        main(["guard_ring", str(cases / "ring_wide.toml"), "--name", name, "--out", str(out)])
    assert stop.value.code == 2
    assert not out.exists()


@pytest.mark.magic
def test_cell_name_given(cases, tmp_path):
    out = tmp_path / "build"
    status = main(["guard_ring", str(cases / "ring_wide.toml"), "--name", "guard_ring_wide",
                   "--out", str(out)])
    assert status == 0
    layout = db.Layout()
    layout.read(str(out / "gds" / "guard_ring_wide.gds"))
    assert [cell.name for cell in layout.top_cells()] == ["guard_ring_wide"]
    assert ".subckt guard_ring_wide " in (out / "spice" / "guard_ring_wide.spice").read_text()
