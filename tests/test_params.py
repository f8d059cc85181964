# -----------------------------------------------------------------------------
# test_params.py   Parameter set checks of the primitives
# -----------------------------------------------------------------------------

import klayout.db as db
import pytest

from ensemble_loops.__main__ import main
from ensemble_loops.flow import kit
from ensemble_loops.flow.params import ParameterError, check
from ensemble_loops.primitives import guard_ring, translinear_quad
from ensemble_loops.primitives.guard_ring import GuardRing
from ensemble_loops.primitives.translinear_quad import TranslinearQuad

# -----------------------------------------------------------------------------
# Values just past each limit
# -----------------------------------------------------------------------------

QUAD_PAST = [
    ("w", 1.495 * 4, {"units": 4, "fingers": 1}),     # finger just under 1.5 um
    ("w", 4000.005, {}),
    ("l", 0.495, {}),
    ("l", 20.005, {}),
    ("fingers", 0, {}),
    ("fingers", 65, {}),
    ("units", 1, {}),
    ("units", 17, {}),
    ("rows", 0, {}),
    ("rows", 17, {}),
    ("dummy_fingers", 0, {}),
    ("dummy_fingers", 65, {}),
]


@pytest.mark.parametrize("key, value, other", QUAD_PAST)
def test_quad_value_past_limit(quad_params, key, value, other):
    params = dict(quad_params, **other)
    params[key] = value
    with pytest.raises(ParameterError) as error:
        TranslinearQuad(check(params, translinear_quad.SCHEMA, "translinear_quad"))
    assert error.value.key == f"translinear_quad.{key}"


QUAD_AT = [("l", 0.5), ("l", 20.0), ("fingers", 1), ("units", 2), ("units", 16),
           ("rows", 1), ("dummy_fingers", 64)]


@pytest.mark.parametrize("key, value", QUAD_AT)
def test_quad_value_at_limit(quad_params, key, value):
    params = dict(quad_params)
    params[key] = value
    if key == "units":
        params["w"] = 10.0 * value * params["fingers"]
    TranslinearQuad(check(params, translinear_quad.SCHEMA, "translinear_quad"))


def test_quad_finger_width_limits(quad_params):
    low = dict(quad_params, w=1.5 * 2 * 10)
    assert TranslinearQuad(low).finger_w == 1.5
    high = dict(quad_params, w=kit.NFET_5V_RANGE["w"][1] * 2 * 10)
    assert TranslinearQuad(high).finger_w == kit.NFET_5V_RANGE["w"][1]
    with pytest.raises(ParameterError, match="translinear_quad.w"):
        TranslinearQuad(dict(quad_params, w=(kit.NFET_5V_RANGE["w"][1] + 0.005) * 2 * 10))
    with pytest.raises(ParameterError, match="off the"):
        TranslinearQuad(dict(quad_params, w=200.05))


def test_quad_odd_units_and_rows(quad_params):
    with pytest.raises(ParameterError, match="translinear_quad.units"):
        TranslinearQuad(dict(quad_params, units=3, w=300.0))
    with pytest.raises(ParameterError, match="translinear_quad.rows"):
        TranslinearQuad(dict(quad_params, rows=3))


@pytest.mark.parametrize("key, value", [("width", 1.995), ("height", 1.995),
                                        ("width", 400.005), ("type", "p_tap")])
def test_ring_value_past_limit(key, value):
    params = {"type": "deep_nwell", "width": 4.0, "height": 4.0, key: value}
    with pytest.raises(ParameterError) as error:
        check(params, guard_ring.SCHEMA, "guard_ring")
    assert error.value.key == f"guard_ring.{key}"


# -----------------------------------------------------------------------------
# Drawing grid
# -----------------------------------------------------------------------------

# each grid point is taken, and 1 nm to either side of it is refused
GRID_POINTS = {
    ("guard_ring", "width"):      4.595,
    ("guard_ring", "height"):     8.290,
    ("translinear_quad", "l"):    1.005,
    ("translinear_quad", "w"):    40.0,
}


def grid_params(primitive, quad_params):
    if primitive == "guard_ring":
        return guard_ring.SCHEMA, {"type": "deep_nwell", "width": 4.0, "height": 4.0}
    return translinear_quad.SCHEMA, dict(quad_params, w=40.0, fingers=2, dummy_fingers=1)


@pytest.mark.parametrize("primitive, key", sorted(GRID_POINTS))
def test_value_on_the_grid(quad_params, primitive, key):
    schema, params = grid_params(primitive, quad_params)
    params[key] = GRID_POINTS[(primitive, key)]
    checked = check(params, schema, primitive)
    if primitive == "translinear_quad":
        TranslinearQuad(checked)


@pytest.mark.parametrize("offset", [-0.001, 0.001, 0.002, 0.004])
@pytest.mark.parametrize("primitive, key", sorted(GRID_POINTS))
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


# unit clear box: 12 fingers at L = 2 um are 28.64 um wide, so the finger
# width alone (plus 0.945 um) sets the short side
QUAD_REACH = [
    ({"w": 27.415 * 24, "fingers": 12}, None),                          # 28.36 um
    ({"w": 27.42 * 24, "fingers": 12}, "fingers"),                      # 28.365 um
    ({"w": 200.0, "fingers": 2, "l": 13.31}, None),                     # 28.36 um wide
    ({"w": 200.0, "fingers": 2, "l": 13.315}, "fingers"),               # 28.37 um wide
    ({"w": 200.0, "fingers": 1, "dummy_fingers": 11}, None),            # dummy 26.35 um
    ({"w": 200.0, "fingers": 1, "dummy_fingers": 12}, "dummy_fingers"), # dummy 28.64 um
]


@pytest.mark.parametrize("change, key", QUAD_REACH)
def test_quad_unit_reach(quad_params, change, key):
    params = dict(quad_params, **change)
    if key is None:
        TranslinearQuad(params)
        return
    with pytest.raises(ParameterError, match="LU.2.1") as error:
        TranslinearQuad(params)
    assert error.value.key == f"translinear_quad.{key}"


# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("case, key", [
    ("quad_garbled.toml", "translinear_quad"),
    ("quad_unknown_key.toml", "translinear_quad.finger_pitch"),
    ("quad_wrong_type.toml", "translinear_quad.fingers"),
    ("quad_missing_key.toml", "translinear_quad.rows"),
    ("quad_off_grid_length.toml", "translinear_quad.l"),
    ("quad_latchup.toml", "translinear_quad.fingers"),
    ("no_such_file.toml", "translinear_quad"),
])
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


def test_bool_is_not_a_count(quad_params):
    with pytest.raises(ParameterError, match="translinear_quad.rows"):
        check(dict(quad_params, rows=True), translinear_quad.SCHEMA, "translinear_quad")


@pytest.mark.parametrize("primitive, case, key", [
    ("translinear_quad", "quad_garbled.toml", "translinear_quad"),
    ("translinear_quad", "quad_unknown_key.toml", "translinear_quad.finger_pitch"),
    ("translinear_quad", "quad_wrong_type.toml", "translinear_quad.fingers"),
    ("translinear_quad", "quad_missing_key.toml", "translinear_quad.rows"),
    ("translinear_quad", "quad_off_grid_length.toml", "translinear_quad.l"),
    ("guard_ring", "ring_off_grid.toml", "guard_ring.width"),
    ("guard_ring", "ring_off_grid_height.toml", "guard_ring.height"),
    ("guard_ring", "ring_latchup.toml", "guard_ring.height"),
    ("translinear_quad", "quad_latchup.toml", "translinear_quad.fingers"),
])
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
