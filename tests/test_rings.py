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

@pytest.mark.parametrize("kind, outer", [("deep_nwell", 2.84), ("ptap", 1.19), ("nwell", 1.34)])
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


# -----------------------------------------------------------------------------
# Holes in one deep n-well
# -----------------------------------------------------------------------------

SAMPLE = [[0.0, 0.0, 4.0, 4.0], [7.95, 0.0, 6.0, 2.5], [17.9, 0.0, 3.0, 5.5]]

# a hole stacked over the first, and one diagonal to it, both at the strip
STACKED = [[0.0, 0.0, 5.0, 3.0], [0.0, 6.95, 3.0, 4.0], [8.95, 10.0, 4.0, 2.0]]


def shared(holes):
    return GuardRing(check({"type": "deep_nwell", "holes": holes}, guard_ring.SHARED_SCHEMA,
                           "guard_ring"))


def test_strip_from_the_rules():
    # p+ tap, 0.76 um (diff/tap.20), n+ tap, 0.76 um, p+ tap, each p+ tap 0.6 um off its hole
    assert guard_ring.STRIP == pytest.approx(2 * (0.6 + 0.41 + 0.76) + 0.41, abs=1e-9)
    assert guard_ring.STRIP == 3.95


@pytest.mark.parametrize("sizes", [[(4.0, 4.0), (6.0, 2.5), (3.0, 5.5)],
                                   [(3.0, 5.5), (6.0, 2.5), (4.0, 4.0)]])
def test_hole_row(sizes):
    holes = guard_ring.hole_row(sizes)
    assert [(w, h) for _, _, w, h in holes] == sizes
    assert all(y == 0.0 for _, y, _, _ in holes)
    for (x1, _, w1, _), (x2, _, _, _) in zip(holes, holes[1:]):
        assert x2 - (x1 + w1) == pytest.approx(guard_ring.STRIP, abs=1e-9)
    assert guard_ring.shared_size(holes) == pytest.approx((26.58, 11.18), abs=1e-9)


def test_hole_row_of_the_sample(cases):
    table = tomllib.loads((cases / "ring_shared.toml").read_text())["guard_ring"]
    assert [list(hole) for hole in guard_ring.hole_row([(4.0, 4.0), (6.0, 2.5), (3.0, 5.5)])] == \
        table["holes"]


@pytest.mark.parametrize("holes, size", [
    (SAMPLE, (20.9 + 5.68, 5.5 + 5.68)),
    (STACKED, (12.95 + 5.68, 12.0 + 5.68)),
    ([[0.0, 0.0, 4.0, 4.0]], (9.68, 9.68)),
])
def test_shared_size_without_drawing(monkeypatch, holes, size):
    from ensemble_loops.flow import device
    monkeypatch.setattr(device, "generate", lambda *args, **kwargs: pytest.fail("drew a device"))
    assert guard_ring.shared_size([tuple(hole) for hole in holes]) == pytest.approx(size, abs=1e-9)
    assert shared(holes).size() == pytest.approx(size, abs=1e-9)


def test_shared_ports_and_occupants():
    lines = shared(SAMPLE).subckt("cell").splitlines()
    ports = [f"{port}{index}" for index in (1, 2, 3) for port in "DGSB"] + ["VDD"]
    assert lines[0].split() == [".subckt", "cell"] + ports
    assert [line.split()[1:6] for line in lines[1:4]] == [
        [f"D{index}", f"G{index}", f"S{index}", f"B{index}", kit.NFET_5V] for index in (1, 2, 3)]


@pytest.mark.magic
@pytest.mark.parametrize("holes", [SAMPLE, STACKED], ids=["row", "stacked"])
def test_shared_well_builds(tmp_path, holes):
    primitive = shared(holes)
    gds, spice = primitive.build(tmp_path, name="ring")
    top, region = drawn(gds)
    box = top.dbbox()
    assert (box.width(), box.height()) == pytest.approx(primitive.size(), abs=kit.GRID)
    assert spice.read_text() == primitive.subckt("ring")

    # one deep n-well, and one p-well in it for every hole, holding that hole's device
    assert region(kit.DNWELL).count() == 1
    pwells = region(kit.DNWELL) - region(kit.NWELL)
    assert pwells.count() == len(holes)
    for x, y, w, h in holes:
        inner = db.Region(lay.um_box(x, y, x + w, y + h))
        assert (region(kit.DIFF) & inner).count() == 1
        assert pwells.interacting(inner).count() == 1
    assert (region(kit.DIFF) - pwells).is_empty()

    labels = {shape.text_string for shape in top.each_shape(top.layout().layer(*kit.LABEL[kit.MET1]))
              if shape.is_text()}
    assert labels == set(primitive.ports)


@pytest.mark.magic
def test_shared_reach_at_the_limit(tmp_path):
    # a hole of 28.36 um beside a small one keeps its centre at 14.9 um from its own taps
    primitive = shared([[0.0, 0.0, 28.36, 30.0], [32.31, 0.0, 4.0, 4.0]])
    gds, _ = primitive.build(tmp_path)
    assert uncovered(gds, kit.PSDM, 14.9) == 0.0
    assert uncovered(gds, kit.PSDM, 14.895) > 0.0


# -----------------------------------------------------------------------------
# Bad hole sets
# -----------------------------------------------------------------------------

STRIP = 3.95

BAD_HOLES = [
    ([], "below the lower limit"),
    ([[0.0, 0.0, 4.0, 4.0], [4.0 + STRIP - 0.005, 0.0, 4.0, 4.0]], "3.945 um apart"),
    ([[4.0 + STRIP - 0.005, 0.0, 4.0, 4.0], [0.0, 0.0, 4.0, 4.0]], "3.945 um apart"),
    ([[0.0, 0.0, 4.0, 4.0], [0.0, 4.0 + STRIP - 0.005, 4.0, 4.0]], "3.945 um apart"),
    ([[0.0, 0.0, 4.0, 4.0], [4.0, 0.0, 4.0, 4.0]], "0 um apart"),
    ([[0.0, 0.0, 4.0, 4.0], [2.0, 2.0, 4.0, 4.0]], "overlap"),
    ([[2.0, 2.0, 4.0, 4.0], [0.0, 0.0, 8.0, 8.0]], "overlap"),
    ([[0.0, 0.0, 28.365, 40.0], [32.315, 0.0, 4.0, 4.0]], "LU.2.1"),
    ([[0.0, 0.0, 4.0, 4.0], [7.95, 0.0, 40.0, 28.365]], "LU.2.1"),
    ([[0.0, 0.0, 4.0]], "expected [x, y, width, height]"),
    ([[0.0, 0.0, 4.0, 4.0, 1.0]], "expected [x, y, width, height]"),
    ([[0.0, 0.0, "4.0", 4.0]], "expected [x, y, width, height]"),
    ([[0.0, 0.0, True, 4.0]], "expected [x, y, width, height]"),
    (["0 0 4 4"], "expected [x, y, width, height]"),
    ([[0.0, 0.0, 4.001, 4.0]], "off the 0.005 um drawing grid"),
    ([[0.002, 0.0, 4.0, 4.0]], "off the 0.005 um drawing grid"),
    ([[0.0, 0.0, 1.995, 4.0]], "lies outside 2 um to 400 um"),
    ([[-0.005, 0.0, 4.0, 4.0]], "lies outside 0 um to 2000 um"),
]


@pytest.mark.parametrize("holes, message", BAD_HOLES)
def test_bad_holes_refused(holes, message):
    with pytest.raises(ParameterError) as error:
        shared(holes)
    assert error.value.key == "guard_ring.holes"
    assert message in error.value.message


@pytest.mark.parametrize("holes", [
    [[0.0, 0.0, 4.0, 4.0], [4.0 + STRIP, 0.0, 4.0, 4.0]],
    [[0.0, 0.0, 4.0, 4.0], [0.0, 4.0 + STRIP, 4.0, 4.0]],
    [[0.0, 0.0, 4.0, 4.0], [4.0 + STRIP, 4.0 + STRIP, 4.0, 4.0]],
    [[0.0, 0.0, 28.36, 40.0], [32.31, 0.0, 40.0, 28.36]],
    [[0, 0, 2, 2]],
])
def test_holes_at_the_limits_accepted(holes):
    assert shared(holes).holes == [tuple(float(value) for value in hole) for hole in holes]


@pytest.mark.parametrize("kind", ["ptap", "nwell"])
def test_holes_only_in_a_deep_nwell(kind):
    with pytest.raises(ParameterError, match="deep_nwell ring only") as error:
        GuardRing({"type": kind, "holes": SAMPLE})
    assert error.value.key == "guard_ring.holes"


@pytest.mark.parametrize("case, key, message", [
    ("ring_shared_overlap.toml", "guard_ring.holes", "holes 1 and 2 overlap"),
    ("ring_shared_narrow.toml", "guard_ring.holes", "holes 2 and 3 are 3.945 um apart"),
    ("ring_shared_latchup.toml", "guard_ring.holes", "LU.2.1"),
    ("ring_shared_empty.toml", "guard_ring.holes", "below the lower limit"),
    ("ring_shared_garbled.toml", "guard_ring.holes", "hole 2 is"),
    ("ring_shared_not_list.toml", "guard_ring.holes", "expected list, got str"),
    ("ring_shared_with_width.toml", "guard_ring.width", "unknown key"),
])
def test_bad_shared_file_writes_nothing(tmp_path, capsys, cases, case, key, message):
    with pytest.raises(ParameterError) as error:
        GuardRing.from_file(cases / case)
    assert (error.value.key, message in error.value.message) == (key, True)
    out = tmp_path / "build"
    assert main(["guard_ring", str(cases / case), "--out", str(out)]) == 2
    assert not out.exists()
    assert f"bad parameter {key}: " in capsys.readouterr().err


def test_garbled_shared_file(tmp_path, cases):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text((cases / "ring_shared.toml").read_text().replace("holes = [", "holes [", 1))
    with pytest.raises(ParameterError) as error:
        GuardRing.from_file(garbled)
    assert error.value.key == "guard_ring"


def test_sample_set_loads(cases):
    primitive = GuardRing.from_file(cases / "ring_shared.toml")
    assert primitive.holes == [tuple(hole) for hole in SAMPLE]
    assert primitive.ports[-1] == "VDD"
