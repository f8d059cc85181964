# -----------------------------------------------------------------------------
# test_params.py   Parameter set checks of the primitives
# -----------------------------------------------------------------------------

import pytest

from ensemble_loops import guard_ring, kit, translinear_quad
from ensemble_loops.__main__ import main
from ensemble_loops.guard_ring import GuardRing
from ensemble_loops.params import ParameterError, check
from ensemble_loops.translinear_quad import TranslinearQuad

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
# Files
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("case, key", [
    ("quad_garbled.toml", "translinear_quad"),
    ("quad_unknown_key.toml", "translinear_quad.finger_pitch"),
    ("quad_wrong_type.toml", "translinear_quad.fingers"),
    ("quad_missing_key.toml", "translinear_quad.rows"),
    ("no_such_file.toml", "translinear_quad"),
])
def test_quad_bad_file(cases, case, key):
    with pytest.raises(ParameterError) as error:
        TranslinearQuad.from_file(cases / case)
    assert error.value.key == key


@pytest.mark.parametrize("case, key", [
    ("ring_short_length.toml", "guard_ring.width"),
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


@pytest.mark.parametrize("case", ["quad_garbled.toml", "quad_unknown_key.toml",
                                  "quad_wrong_type.toml", "quad_missing_key.toml"])
def test_bad_set_writes_nothing(cases, tmp_path, capsys, case):
    out = tmp_path / "build"
    status = main(["translinear_quad", str(cases / case), "--out", str(out)])
    assert status == 2
    assert not out.exists()
    assert "translinear_quad" in capsys.readouterr().err
