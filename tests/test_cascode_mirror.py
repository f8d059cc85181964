# -----------------------------------------------------------------------------
# test_cascode_mirror.py   Parameters, netlist and layout of the mirror
# -----------------------------------------------------------------------------

import re
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from ensemble_loops.__main__ import PRIMITIVES, main
from ensemble_loops.flow import kit
from ensemble_loops.flow.netlist import widths_by_terminals
from ensemble_loops.flow.params import ParameterError, check, load
from ensemble_loops.muldiv import schematic
from ensemble_loops.muldiv.design import Design
from ensemble_loops.primitives import cascode_mirror, mirror_rows
from ensemble_loops.primitives.cascode_mirror import CascodeMirror
from ensemble_loops.primitives.mirror_rows import DUMMY, OrderError, Run
from conftest import drawn

ROOT      = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "signoff" / "muldiv" / "netlists" / "cascode_mirror.spice"
WRITTEN   = ROOT / "build" / "spice" / "cascode_mirror.spice"


@pytest.fixture
def base(cases):
    return load(cases / "mirror_base.toml", "cascode_mirror", cascode_mirror.SCHEMA)


def mirror(params):
    return CascodeMirror(check(params, cascode_mirror.SCHEMA, "cascode_mirror"))


def refused(params, key, match=None):
    with pytest.raises(ParameterError, match=match) as error:
        mirror(params)
    assert error.value.key == f"cascode_mirror.{key}"


# -----------------------------------------------------------------------------
# Block set against the sizing and the schematic
# -----------------------------------------------------------------------------

def devices_of_subckt(text):
    """Devices of a written subcircuit as (model, L, D, G, S, B) -> [count, total W]."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        _, d, g, s, b, model, *values = line.split()
        size = dict(value.split("=") for value in values)
        entry = found.setdefault((model, float(size["L"]), d, g, s, b), [0, 0.0])
        entry[0] += 1
        entry[1] = round(entry[1] + float(size["W"]), 6)
    return found


def devices_of_cell(cell):
    """The same from a schematic cell, an instance vector counting as its units."""
    found = {}
    for element in cell.elements:
        vector = re.fullmatch(r".*\[(\d+):0\]", element.name)
        count = int(vector.group(1)) + 1 if vector else 1
        nets = element.nets
        key = (f"sky130_fd_pr__{element.attrs['model']}", float(element.attrs["L"]),
               nets["D"], nets["G"], nets["S"], nets["B"])
        entry = found.setdefault(key, [0, 0.0])
        entry[0] += count
        entry[1] = round(entry[1] + count * float(element.attrs["W"]), 6)
    return found


def compared(found):
    """Total W for each set of nets; a dummy on one net is kept by count as well."""
    return {key: tuple(value) if len(set(key[2:])) == 1 else value[1]
            for key, value in found.items()}


def block_cell():
    """The input leg and the cascodes of the block's output array, without its dummies.

    The block took its input leg from this mirror until the one output array
    (trim_dac) drew the input and output legs around one centre. The block now
    drives its gate line from a buffer, so the diode form is compared.
    """
    cells = {cell.name: cell for cell in schematic.cells(replace(Design(), buffered=False))}
    array = cells["trim_dac"]
    elements = [element for element in array.elements
                if element.nets["D"] == "PI" or element.nets["G"] == "CP"]
    ports = [port for port in array.ports if port[0] in cascode_mirror.PORTS]
    return schematic.Cell("cascode_mirror", ports, elements)


def without_dummies(found):
    return {key: value for key, value in compared(found).items() if len(set(key[2:])) > 1}


def test_block_set_follows_the_sizing():
    design = Design()
    params = load(ROOT / "params" / "cascode_mirror.toml", "cascode_mirror",
                  cascode_mirror.SCHEMA)
    assert (params["unit_w"], params["unit_l"], params["unit_fingers"]) == (
        design.unit.w, design.unit.l, design.unit.nf)
    assert params["legs"] == [["PI", design.inputs]]
    assert (params["rows"], params["dummies"]) == (9, 1)
    assert (params["cascode_w"], params["cascode_l"], params["cascode_fingers"]) == (
        design.pcascode.w, design.pcascode.l, design.pcascode.nf)


def test_block_subckt_matches_the_schematic():
    block = mirror(load(ROOT / "params" / "cascode_mirror.toml", "cascode_mirror",
                        cascode_mirror.SCHEMA))
    cell = block_cell()
    assert without_dummies(devices_of_subckt(block.subckt())) == without_dummies(
        devices_of_cell(cell))
    assert block.ports == tuple(name for name, _ in cell.ports)


@pytest.mark.parametrize("change", [
    {"legs": [["PI", 126]]},
    {"cascode_l": 2.01},
    {"unit_w": 0.51},
])
def test_schematic_comparison_sees_a_change(change):
    block = load(ROOT / "params" / "cascode_mirror.toml", "cascode_mirror", cascode_mirror.SCHEMA)
    written = without_dummies(devices_of_subckt(mirror(dict(block, **change)).subckt()))
    assert written != without_dummies(devices_of_cell(block_cell()))


def test_registered():
    assert PRIMITIVES["cascode_mirror"] is CascodeMirror


# -----------------------------------------------------------------------------
# Values just past and at each limit
# -----------------------------------------------------------------------------

EIGHT_LEGS = [[f"L{index}", 2] for index in range(1, 8)] + [["Q", 2]]

PAST = [
    ("unit_w", 0.47), ("unit_w", 100.01),
    ("unit_l", 0.59), ("unit_l", 20.01),
    ("unit_fingers", 0), ("unit_fingers", 17),
    ("legs", []), ("legs", EIGHT_LEGS + [["L8", 2]]),
    ("rows", 0), ("rows", 13),
    ("dummies", 0), ("dummies", 5),
    ("cascode_w", 1.49), ("cascode_w", 1000.01),
    ("cascode_l", 0.59), ("cascode_l", 20.01),
    ("cascode_fingers", 0), ("cascode_fingers", 65),
    ("ring", "ptap"), ("ring", "deep_nwell"),
]


@pytest.mark.parametrize("key, value", PAST)
def test_value_past_limit(base, key, value):
    refused(dict(base, **{key: value}), key)


AT = [
    {"unit_w": 0.48},
    {"unit_w": 100.0, "unit_fingers": 16},
    {"unit_l": 0.6},
    {"unit_l": 20.0},
    {"unit_w": 8.0, "unit_fingers": 16},
    {"legs": EIGHT_LEGS},
    {"legs": [["PI", 12]], "rows": 12},
    {"dummies": 4},
    {"cascode_w": 1.5, "cascode_fingers": 1},
    {"cascode_w": 1000.0, "cascode_fingers": 50},
    {"cascode_l": 0.6},
    {"cascode_l": 20.0},
    {"cascode_w": 96.0, "cascode_fingers": 64},
]


@pytest.mark.parametrize("change", AT)
def test_value_at_limit(base, change):
    mirror(dict(base, **change))


@pytest.mark.parametrize("key, value", [("unit_fingers", True), ("unit_l", "8"),
                                        ("legs", "PI 135"), ("ring", 1)])
def test_wrong_type(base, key, value):
    refused(dict(base, **{key: value}), key, "expected")


# -----------------------------------------------------------------------------
# Drawing grid
# -----------------------------------------------------------------------------

# every size is kept on the 10 nm grid of Magic's generator, so 5 nm off is refused too
GRID_POINTS = {"unit_w": 0.73, "unit_l": 8.01, "cascode_w": 40.01, "cascode_l": 2.01}


@pytest.mark.parametrize("key", sorted(GRID_POINTS))
def test_on_the_grid(base, key):
    mirror(dict(base, **{key: GRID_POINTS[key]}, cascode_fingers=1))


@pytest.mark.parametrize("key", sorted(GRID_POINTS))
@pytest.mark.parametrize("offset", [-0.001, 0.001, 0.004, -0.005, 0.005])
def test_off_the_grid(base, key, offset):
    params = dict(base, **{key: round(GRID_POINTS[key] + offset, 6)}, cascode_fingers=1)
    refused(params, key, "grid")


@pytest.mark.parametrize("prefix, w, fingers, message", [
    ("unit", 0.97, 2, "grid"),
    ("unit", 0.94, 2, "outside 0.48 um to 100 um"),
    ("cascode", 40.0, 3, "grid"),
    ("cascode", 2.98, 2, "outside"),
])
def test_finger_width(base, prefix, w, fingers, message):
    params = dict(base, **{f"{prefix}_w": w, f"{prefix}_fingers": fingers})
    refused(params, f"{prefix}_w", message)


@pytest.mark.parametrize("prefix, w, fingers", [("unit", 0.98, 2), ("unit", 0.96, 2),
                                                ("cascode", 40.02, 3),
                                                ("cascode", 3.0, 2)])
def test_finger_width_on_the_grid(base, prefix, w, fingers):
    mirror(dict(base, **{f"{prefix}_w": w, f"{prefix}_fingers": fingers}))


# -----------------------------------------------------------------------------
# Legs
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("legs, message", [
    ([["PI"]], "1 items"),
    ([["PI", 135, 1]], "3 items"),
    (["PI"], "expected list"),
    ([[135, "PI"]], "not a net name"),
    ([["1PI", 4]], "not a net name"),
    ([["P I", 4]], "not a net name"),
    ([["P" * 17, 4]], "not a net name"),
    ([["PI", 1.5]], "unit count"),
    ([["PI", True]], "unit count"),
    ([["PI", 0]], "outside 1 to 512"),
    ([["PI", 513]], "outside 1 to 512"),
    ([["PI", 4], ["VDD", 4]], "is the net VDD, which has another role"),
    ([["PI", 4], ["vdd", 4]], "is the net VDD, which has another role"),
    ([["CP", 4]], "is the net CP, which has another role"),
    ([["Out", 4]], "is the net OUT, which has another role"),
    ([["gnd", 4]], "is the net GND, which has another role"),
    ([["PI", 4], ["PI", 4]], "repeats PI of item 1"),
    ([["pi", 4], ["PI", 4]], "repeats pi of item 1"),
    ([["PI", 4], ["A", 4], ["a", 4]], "item 3: leg name a repeats A of item 2"),
    ([["PI", 4], ["q", 8]], "is the port Q, spelled otherwise"),
    ([["Q", 4]], "input leg cannot drive Q"),
])
def test_bad_legs(base, legs, message):
    refused(dict(base, legs=legs), "legs", message)


@pytest.mark.parametrize("legs", [[["P" * 16, 4]], [["PI", 1]], [["PI", 512]],
                                  [["PI", 4], ["Q", 8]], [["A", 4], ["B", 8]], [["pi", 4]],
                                  [["GNDA", 4]], [["PDUMMY", 4], ["Q", 8]]])
def test_good_legs(base, legs):
    mirror(dict(base, legs=legs))


@pytest.mark.parametrize("legs", [[["PDUMMY", 4], ["Q", 8]], [["DUMMY1", 4], ["IC", 4]],
                                  [["PI", 4], ["Q", 8]]])
def test_instance_names_differ_without_case(base, legs):
    names = [line.split()[0].upper() for line in mirror(dict(base, legs=legs)).subckt().splitlines()
             if line.startswith("X")]
    assert len(names) == len(set(names))
    assert sum(name.startswith("XMPDUMMY") for name in names) == 2 * base["rows"]


def test_ports_follow_the_legs(base):
    assert mirror(base).ports == ("VDD", "G", "CP", "Q", "OUT")
    assert mirror(dict(base, legs=[["PI", 4], ["Q", 8]])).ports[-1] == "PI"
    assert mirror(dict(base, legs=[["A", 4], ["B", 8]])).ports[-2:] == ("A", "B")


# -----------------------------------------------------------------------------
# Centroid of the legs
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("legs, rows", [
    ([["PI", 4], ["Q", 8]], 2),
    ([["PI", 3], ["Q", 6]], 1),
    ([["PI", 2], ["A", 4], ["Q", 8]], 2),
    ([["PI", 135], ["Q", 120]], 1),
    ([["PI", 5], ["Q", 10]], 5),
])
def test_legs_share_a_centroid(base, legs, rows):
    block = mirror(dict(base, legs=legs, rows=rows))
    found = mirror_rows.centroids(block.plan.runs)
    for x, y in found.values():
        assert (x, y) == pytest.approx(found["PI"], abs=1e-9)


@pytest.mark.parametrize("legs, rows, message", [
    ([["PI", 3], ["Q", 5]], 1, "leg Q lies 2.403 um in x"),
    ([["PI", 1], ["A", 1], ["Q", 2]], 1, "leg A lies 9.250 um in x"),
    ([["PI", 3], ["Q", 6]], 2, "leg PI has 3 units"),
    ([["PI", 4], ["Q", 9]], 2, "leg Q has 9 units"),
])
def test_legs_that_break_the_centroid(base, legs, rows, message):
    refused(dict(base, legs=legs, rows=rows), "legs", message)


def test_interleaved_row():
    assert mirror_rows.interleave({"PI": 2, "Q": 4}) == ["Q", "PI", "Q", "Q", "PI", "Q"]
    assert mirror_rows.interleave({"PI": 3}) == ["PI"] * 3
    assert mirror_rows.row_text(["Q", "PI", "Q", "Q", "PI", "Q"]) == "Q PI 2xQ PI Q"


@pytest.mark.parametrize("units, sizes", [(135, [45, 45, 45]), (64, [64]), (65, [22, 21, 22]),
                                          (101, [34, 33, 34]), (130, [43, 44, 43])])
def test_run_split(units, sizes):
    assert mirror_rows.split(units, 1) == sizes


def test_every_split_is_symmetric_and_drawable():
    for fingers in range(1, 17):
        for units in range(1, 513):
            sizes = mirror_rows.split(units, fingers)
            assert sum(sizes) == units and sizes == sizes[::-1]
            assert max(sizes) * fingers <= mirror_rows.MAX_DEVICE_FINGERS


@pytest.mark.parametrize("names", [("A", "B", "C"), ("A", "C", "B")])
def test_worst_offset_in_either_order(names):
    # B lies 1 um right of A and C 2 um left, so C is the worst in both orders
    x = {"A": 10.0, "B": 11.0, "C": 8.0}
    runs = [Run(name, 1, 0, x[name], 0.0, 2.0, 2.0) for name in names]
    runs.append(Run(DUMMY, 1, 0, 40.0, 0.0, 2.0, 2.0))
    assert mirror_rows.worst_offset(runs, "A") == ("C", -2.0, 0.0)


def test_uneven_rows_refused():
    with pytest.raises(OrderError, match="do not split evenly"):
        mirror_rows.row_counts([("PI", 7)], 2)


# -----------------------------------------------------------------------------
# Row pitch and the block's area
# -----------------------------------------------------------------------------

# The gate bar, 0.14 um of metal 1 space and the next VDD bar set 2.105 um
# for 0.5 um units, and three drain tracks of 0.8 um set a wider pitch.
@pytest.mark.parametrize("legs, pitch", [
    ([["PI", 2]], 2.105),
    ([["PI", 2], ["Q", 4]], 2.105),
    ([["PI", 2], ["A", 4], ["Q", 8]], 2.4),
])
def test_row_pitch(base, legs, pitch):
    assert mirror(dict(base, legs=legs, rows=2)).plan.pitch == pytest.approx(pitch, abs=1e-9)


def test_row_pitch_follows_the_finger_width(base):
    wide = mirror(dict(base, unit_w=1.0, unit_fingers=2))
    assert wide.plan.pitch == pytest.approx(2.105, abs=1e-9)
    assert mirror(dict(base, unit_w=1.0)).plan.pitch == pytest.approx(2.605, abs=1e-9)


def test_block_array_in_nine_rows():
    block = CascodeMirror.from_file(ROOT / "params" / "cascode_mirror.toml")
    assert block.params["rows"] == 9
    assert {run.row for run in block.plan.runs} == set(range(9))
    x1, y1, x2, y2 = block.plan.mirror
    assert min(x2 - x1, y2 - y1) <= cascode_mirror.MAX_SHORT_SIDE
    width, height = block.size()
    assert (width, height) == pytest.approx((181.79, 26.885), abs=1e-6)
    assert width * height <= 5000.0


# -----------------------------------------------------------------------------
# Latch-up reach of the n+ tap
# -----------------------------------------------------------------------------

# Twelve rows of one leg are 12 W + 19.02 um high, and a cascode ring is its
# finger width + 1.115 um high and 12 fingers of 2 um (28.64 um) wide.
REACH = [
    ({"unit_w": 0.77, "legs": [["PI", 48]], "rows": 12}, None),                    # 28.26 um
    ({"unit_w": 0.78, "legs": [["PI", 48]], "rows": 12}, "rows"),                  # 28.38 um
    ({"unit_l": 8.2, "legs": [["PI", 12]], "rows": 12, "unit_w": 1.2}, None),      # 28.25 um wide
    ({"unit_l": 8.3, "legs": [["PI", 12]], "rows": 12, "unit_w": 1.2}, "legs"),    # 28.55 um wide
    ({"cascode_w": 326.88, "cascode_fingers": 12}, None),                          # 28.355 um
    ({"cascode_w": 327.0, "cascode_fingers": 12}, "cascode_w"),                    # 28.365 um
    ({"cascode_w": 308.0, "cascode_fingers": 11}, None),                           # 26.35 um wide
    ({"cascode_w": 336.0, "cascode_fingers": 12}, "cascode_fingers"),              # 28.64 um wide
]


@pytest.mark.parametrize("change, key", REACH)
def test_ring_reach(base, change, key):
    params = dict(base, **change)
    if key is None:
        mirror(params)
        return
    refused(params, key, "LU.3")


def test_reach_limit_follows_the_ring():
    assert cascode_mirror.MAX_SHORT_SIDE == pytest.approx(28.36, abs=1e-9)


# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------

BAD_FILES = [
    ("mirror_garbled.toml", "cascode_mirror"),
    ("mirror_unknown_key.toml", "cascode_mirror.unit_pitch"),
    ("mirror_wrong_type.toml", "cascode_mirror.unit_fingers"),
    ("mirror_missing_key.toml", "cascode_mirror.ring"),
    ("mirror_off_grid.toml", "cascode_mirror.unit_l"),
    ("mirror_odd_legs.toml", "cascode_mirror.legs"),
    ("mirror_uneven_rows.toml", "cascode_mirror.legs"),
    ("mirror_leg_name.toml", "cascode_mirror.legs"),
    ("mirror_leg_case.toml", "cascode_mirror.legs"),
    ("mirror_leg_port_case.toml", "cascode_mirror.legs"),
    ("mirror_latchup.toml", "cascode_mirror.rows"),
    ("mirror_narrow_unit.toml", "cascode_mirror.unit_w"),
    ("quad_base.toml", "cascode_mirror"),
    ("no_such_file.toml", "cascode_mirror"),
]


@pytest.mark.parametrize("case, key", BAD_FILES)
def test_bad_file(cases, case, key):
    with pytest.raises(ParameterError) as error:
        CascodeMirror.from_file(cases / case)
    assert error.value.key == key


@pytest.mark.parametrize("case, key", BAD_FILES)
def test_bad_set_writes_nothing(cases, tmp_path, capsys, case, key):
    out = tmp_path / "build"
    assert main(["cascode_mirror", str(cases / case), "--out", str(out)]) == 2
    assert not out.exists()
    assert f"bad parameter {key}" in capsys.readouterr().err


@pytest.mark.magic
def test_narrowest_unit_builds(cases, tmp_path):
    assert main(["cascode_mirror", str(cases / "mirror_narrowest_unit.toml"), "--out",
                 str(tmp_path)]) == 0


# -----------------------------------------------------------------------------
# Drawn layout
# -----------------------------------------------------------------------------

def drawn_with_labels(gds):
    top, region = drawn(gds)
    layout = top.layout()
    labels = {shape.text.string for shape in top.shapes(layout.layer(*kit.LABEL[kit.MET2])).each()}
    return top, region, labels


@pytest.mark.magic
@pytest.mark.parametrize("case", ["tests/cases/mirror_base.toml",
                                  "tests/cases/mirror_one_to_two.toml",
                                  "params/cascode_mirror.toml"])
def test_drawn_layout(tmp_path, case):
    block = CascodeMirror.from_file(ROOT / case)
    gds, spice = block.build(tmp_path)
    top, region, labels = drawn_with_labels(gds)

    # size predicted from the parameters
    box = top.bbox()
    assert (box.width() / 1000, box.height() / 1000) == pytest.approx(block.size(), abs=1e-6)

    # one diffusion a device, where the plan puts it
    edge = kit.PFET_5V_EDGE
    expected = {(round(run.x + edge, 3), round(run.y + kit.PFET_5V_BOTTOM, 3))
                for run in block.plan.runs}
    diffusions = [polygon.bbox() for polygon in region(kit.DIFF).each()]
    assert len(diffusions) == len(expected) + 2
    corners = {(round(box.left / 1000, 3), round(box.bottom / 1000, 3)) for box in diffusions}
    assert expected <= corners

    # legs on the array centre, by the nets the drawing wires
    from ensemble_loops.flow import centroid_check
    result = centroid_check.check_file(gds, ["G", "Q"], "VDD")
    assert not result.off and not result.apart, "\n".join(result.off + result.apart)
    fingers = block.params["unit_fingers"]
    legs = [("G", name if name in block.ports else "", units * fingers)
            for name, units in block.legs]
    assert sorted(result.members) == sorted(legs)
    assert result.dummies == 2 * block.params["rows"] * block.params["dummies"] * fingers

    # a pin for every port, and no other label
    assert labels == set(block.ports)
    assert spice.read_text().count(f".subckt cascode_mirror {' '.join(block.ports)}") == 1


# -----------------------------------------------------------------------------
# Extracted netlist of the sign-off run
# -----------------------------------------------------------------------------

def test_net_totals_see_a_moved_dummy(base):
    text = mirror(base).subckt()
    moved = text.replace("XMPDUMMY1 VDD VDD VDD VDD", "XMPDUMMY1 G G G G")
    assert moved != text
    assert widths_by_terminals(moved) != widths_by_terminals(text)
    swapped = text.replace("XMPLPI_1 PI G VDD VDD", "XMPLPI_1 VDD G PI VDD")
    assert swapped != text
    assert widths_by_terminals(swapped) == widths_by_terminals(text)


# The sign-off's LVS leaves out a device whose terminals share one net, so
# the nets of the dummies are compared here.
@pytest.mark.after_signoff
def test_extracted_devices_match_the_written_netlist():
    assert EXTRACTED.exists(), f"{EXTRACTED} missing: run signoff first"
    extracted = widths_by_terminals(EXTRACTED.read_text())
    assert extracted, f"{EXTRACTED} holds no device"
    assert extracted == widths_by_terminals(WRITTEN.read_text())
