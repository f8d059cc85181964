# -----------------------------------------------------------------------------
# test_rings.py   Ring types of guard_ring
# -----------------------------------------------------------------------------

import tomllib

import klayout.db as db
import pytest

from ensemble_loops.__main__ import main
from ensemble_loops.flow import kit
from ensemble_loops.flow import layout as lay
from ensemble_loops.flow.params import ParameterError, check
from ensemble_loops.primitives import guard_ring
from ensemble_loops.primitives.guard_ring import KINDS, GuardRing
from conftest import drawn

SETS = {"deep_nwell": "ring_wide.toml", "ptap": "ring_ptap.toml", "nwell": "ring_nwell.toml"}
RULES = {"deep_nwell": r"\(LU\.2\.1\)", "ptap": r"\(LU\.2\)", "nwell": r"\(LU\.3\)"}


def ring(kind, width=4.0, height=4.0):
    params = {"type": kind, "width": width, "height": height}
    return GuardRing(check(params, guard_ring.SCHEMA, "guard_ring"))


def write_set(path, table):
    lines = ["[guard_ring]"]
    for key, value in table.items():
        if isinstance(value, bool):
            value = str(value).lower()
        elif isinstance(value, str):
            value = f'"{value}"'
        lines.append(f"{key} = {value}")
    path.write_text("\n".join(lines) + "\n")
    return path


# -----------------------------------------------------------------------------
# Predicted size
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("kind, outer", [("deep_nwell", 2.84), ("ptap", 1.135), ("nwell", 1.34)])
def test_size_from_the_stack(monkeypatch, kind, outer):
    from ensemble_loops.flow import device
    monkeypatch.setattr(device, "generate", lambda *args, **kwargs: pytest.fail("drew a device"))
    assert ring(kind).size() == pytest.approx((4.0 + 2 * outer, 4.0 + 2 * outer), abs=1e-9)
    assert ring(kind, 37.205, 21.125).size() == pytest.approx(
        (37.205 + 2 * outer, 21.125 + 2 * outer), abs=1e-9)


@pytest.mark.parametrize("kind, ports, model", [
    ("deep_nwell", ["D", "G", "S", "B", "VDD"], kit.NFET_5V),
    ("ptap", ["D", "G", "S", "B"], kit.NFET_5V),
    ("nwell", ["D", "G", "S", "B"], kit.PFET_5V),
])
def test_occupant_and_ports(kind, ports, model):
    text = ring(kind).subckt("cell")
    lines = text.splitlines()
    assert lines[0].split() == [".subckt", "cell"] + ports
    assert lines[1].split()[1:6] == ["D", "G", "S", "B", model]


# -----------------------------------------------------------------------------
# Built views
# -----------------------------------------------------------------------------

BUILT = [(kind, 4.0, 4.0) for kind in KINDS] + [
    ("ptap", 40.005, 28.36),
    ("nwell", 28.36, 40.005),
    ("nwell", 2.0, 2.0),
]


@pytest.mark.magic
@pytest.mark.parametrize("kind, width, height", BUILT)
def test_every_kind_builds(tmp_path, kind, width, height):
    primitive = ring(kind, width, height)
    gds, spice = primitive.build(tmp_path, name="ring")
    top, region = drawn(gds)
    box = top.dbbox()
    assert (box.width(), box.height()) == pytest.approx(primitive.size(), abs=0.005)
    assert (box.left, box.bottom) == pytest.approx((-guard_ring.OUTERS[kind],) * 2, abs=0.005)
    assert spice.read_text() == primitive.subckt("ring")

    # one diffusion inside the clear box, and only the kind's own wells
    inner = db.Region(lay.um_box(0.0, 0.0, width, height))
    assert (region(kit.DIFF) - inner).is_empty()
    assert (region(kit.DIFF) & inner).count() == 1
    assert region(kit.DNWELL).is_empty() == (kind != "deep_nwell")
    assert region(kit.NWELL).is_empty() == (kind == "ptap")
    if kind == "nwell":
        assert (region(kit.DIFF) - region(kit.NWELL)).is_empty()
        assert region(kit.NWELL).count() == 1

    labels = {shape.text_string for shape in top.each_shape(top.layout().layer(*kit.LABEL[kit.MET1]))
              if shape.is_text()}
    assert labels == set(primitive.ports)


def uncovered(gds, implant, reach):
    """Diffusion area (um2) farther than reach from every contact of the kind's tap."""
    _, region = drawn(gds)
    contacts = region(kit.LICON) & region(kit.TAP) & region(implant)
    grow = round(reach * 1000)
    return (region(kit.DIFF) - contacts.sized(grow, grow, 5)).area() / 1e6


@pytest.mark.magic
@pytest.mark.parametrize("case, kind, implant", [
    ("ring_ptap_wide.toml", "ptap", kit.PSDM),
    ("ring_nwell_wide.toml", "nwell", kit.NSDM),
])
def test_reach_at_the_limit(tmp_path, cases, case, kind, implant):
    # the short side of 28.36 um puts the middle 14.9 um from the tap contacts
    primitive = GuardRing.from_file(cases / case)
    assert primitive.kind == kind
    gds, _ = primitive.build(tmp_path)
    assert uncovered(gds, implant, 14.9) == 0.0
    assert uncovered(gds, implant, 14.895) > 0.0


def test_unknown_kind_is_not_drawn():
    cell = lay.new_layout().create_cell("ring")
    with pytest.raises(lay.LayoutError, match="'p_tap' is not one of"):
        GuardRing.draw(cell, 0.0, 0.0, 4.0, 4.0, "p_tap")
    with pytest.raises(ParameterError) as error:
        GuardRing({"type": "p_tap", "width": 4.0, "height": 4.0})
    assert error.value.key == "guard_ring.type"


# -----------------------------------------------------------------------------
# Corrupted sets, refused before anything is written
# -----------------------------------------------------------------------------

CORRUPT = [
    ({"spacing": 1.0}, "guard_ring.spacing", "unknown key"),
    ({"type": 3}, "guard_ring.type", "expected str, got int"),
    ({"type": "p_tap"}, "guard_ring.type", "is not one of"),
    ({"width": "4.0"}, "guard_ring.width", "expected float, got str"),
    ({"height": True}, "guard_ring.height", "expected float, got bool"),
    ({"width": 1.995}, "guard_ring.width", "below the lower limit"),
    ({"height": 400.005}, "guard_ring.height", "above the upper limit"),
    ({"width": 4.598}, "guard_ring.width", "grid"),
    ({"height": 4.001}, "guard_ring.height", "grid"),
    ({"width": 28.365, "height": 60.0}, "guard_ring.width", "LU"),
    ({"width": 60.0, "height": 28.365}, "guard_ring.height", "LU"),
    ({"width": 28.37, "height": 28.365}, "guard_ring.height", "LU"),
    ({"width": 28.365, "height": 28.37}, "guard_ring.width", "LU"),
]


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("change, key, message", CORRUPT)
def test_corrupted_set_writes_nothing(tmp_path, capsys, cases, kind, change, key, message):
    table = tomllib.loads((cases / SETS[kind]).read_text())["guard_ring"]
    assert table["type"] == kind
    path = write_set(tmp_path / "ring.toml", {**table, **change})
    out = tmp_path / "build"
    assert main(["guard_ring", str(path), "--out", str(out)]) == 2
    assert not out.exists()
    error = capsys.readouterr().err
    assert f"bad parameter {key}: " in error and message in error


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("key", ["type", "width", "height"])
def test_missing_key_writes_nothing(tmp_path, capsys, cases, kind, key):
    table = tomllib.loads((cases / SETS[kind]).read_text())["guard_ring"]
    del table[key]
    out = tmp_path / "build"
    assert main(["guard_ring", str(write_set(tmp_path / "ring.toml", table)), "--out", str(out)]) == 2
    assert not out.exists()
    assert f"bad parameter guard_ring.{key}: missing" in capsys.readouterr().err


@pytest.mark.parametrize("kind", KINDS)
def test_reach_names_the_kind_rule(kind):
    with pytest.raises(ParameterError, match=RULES[kind]) as error:
        ring(kind, 60.0, 28.365)
    assert error.value.key == "guard_ring.height"


@pytest.mark.parametrize("kind", KINDS)
def test_garbled_and_missing_sets(tmp_path, cases, kind):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text((cases / SETS[kind]).read_text().replace("height = ", "height "))
    for path in (garbled, tmp_path / "no_such_ring.toml"):
        with pytest.raises(ParameterError) as error:
            GuardRing.from_file(path)
        assert error.value.key == "guard_ring"


# -----------------------------------------------------------------------------
# Values just inside each limit
# -----------------------------------------------------------------------------

INSIDE = [(2.0, 2.0), (2.0, 400.0), (400.0, 2.0), (28.36, 400.0), (400.0, 28.36),
          (28.36, 28.36), (4.595, 8.29)]


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("width, height", INSIDE)
def test_set_inside_limits(kind, width, height):
    primitive = ring(kind, width, height)
    assert primitive.kind == kind


@pytest.mark.parametrize("kind", KINDS)
def test_signed_off_sets_load(cases, kind):
    assert GuardRing.from_file(cases / SETS[kind]).kind == kind


# The schema's lower limit of 2 um keeps clear of the occupant, so its own
# check is reached only past the schema.
@pytest.mark.parametrize("kind, key, need", [
    ("nwell", "width", 1.55),
    ("nwell", "height", 1.815),
    ("ptap", "width", 1.45),
    ("deep_nwell", "height", 1.645),
])
def test_occupant_room(kind, key, need):
    params = {"type": kind, "width": 4.0, "height": 4.0}
    with pytest.raises(ParameterError, match="cannot hold") as error:
        GuardRing(dict(params, **{key: round(need - kit.GRID, 6)}))
    assert error.value.key == f"guard_ring.{key}"
    GuardRing(dict(params, **{key: need}))
