# -----------------------------------------------------------------------------
# test_trim_dac.py   Parameters, netlist and layout of the trim DAC
# -----------------------------------------------------------------------------

import re
import tomllib
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from ensemble_loops.__main__ import PRIMITIVES, main
from ensemble_loops.flow import kit
from ensemble_loops.flow.netlist import widths_by_terminals
from ensemble_loops.flow.params import ParameterError, check, load
from ensemble_loops.muldiv import calibration, schematic
from ensemble_loops.muldiv.design import Design
from ensemble_loops.primitives import trim_dac
from ensemble_loops.primitives.trim_dac import TrimDac
from conftest import drawn

ROOT = Path(__file__).resolve().parent.parent
BLOCK_SET = ROOT / "params" / "trim_dac.toml"


@pytest.fixture
def dac_params(cases):
    return load(cases / "dac_base.toml", "trim_dac", trim_dac.SCHEMA)


def dac(params):
    return TrimDac(check(params, trim_dac.SCHEMA, "trim_dac"))


def refused(params, key, match=None):
    with pytest.raises(ParameterError, match=match) as error:
        dac(params)
    assert error.value.key == f"trim_dac.{key}"
    return error.value


# -----------------------------------------------------------------------------
# The block's set
# -----------------------------------------------------------------------------

def test_registered():
    assert PRIMITIVES["trim_dac"] is TrimDac


def test_block_set_follows_the_design():
    params = tomllib.loads(BLOCK_SET.read_text())["trim_dac"]
    design = Design()
    assert (params["unit_w"], params["unit_l"]) == (design.unit.w, design.unit.l)
    assert design.unit.nf == 1 and design.switch.nf == 1
    assert params["base"] == design.base
    assert (params["switch_w"], params["switch_l"]) == (design.switch.w, design.switch.l)
    assert params["bits"] == list(calibration.BITS)
    TrimDac.from_file(BLOCK_SET)


def netlist_devices(text):
    """Total W of devices in parallel by kind, L and nets, and dummies counted by size."""
    totals, dummies = Counter(), Counter()
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        _, d, g, s, b, model, *values = line.split()
        values = dict(value.split("=") for value in values)
        kind = "pfet" if "pfet" in model else "nfet"
        add(totals, dummies, kind, float(values["W"]), float(values["L"]), d, g, s, b)
    return totals, dummies


def add(totals, dummies, kind, w, l, d, g, s, b, count=1):
    if len({d, g, s, b}) == 1:
        dummies[(kind, w, l)] += count
    else:
        totals[(kind, l, tuple(sorted((d, s))), g, b)] += round(w * count, 6)


def schematic_devices(cell):
    totals, dummies = Counter(), Counter()
    for element in cell.elements:
        vector = re.search(r"\[(\d+):0\]$", element.name)
        count = int(vector.group(1)) + 1 if vector else 1
        nets = element.nets
        add(totals, dummies, element.kind, float(element.attrs["W"]), float(element.attrs["L"]),
            nets["D"], nets["G"], nets["S"], nets["B"], count)
    return totals, dummies


def test_netlist_matches_the_block_schematic():
    cell = next(cell for cell in schematic.cells(Design()) if cell.name == "trim_dac")
    written = TrimDac.from_file(BLOCK_SET)
    assert list(written.ports) == [name for name, _ in cell.ports]
    assert netlist_devices(written.subckt()) == schematic_devices(cell)


def test_netlist_comparison_sees_a_moved_unit(dac_params):
    cell = next(cell for cell in schematic.cells(Design()) if cell.name == "trim_dac")
    text = dac(dac_params).subckt().replace("XMPS4_1 Q GS4", "XMPS4_1 Q GS3", 1)
    assert netlist_devices(text) != schematic_devices(cell)
    text = dac(dac_params).subckt().replace("XMPDUMMY1 VDD VDD VDD VDD", "XMPDUMMY1 Q VDD VDD VDD")
    assert netlist_devices(text) != schematic_devices(cell)


# -----------------------------------------------------------------------------
# Values just past each limit, and at it
# -----------------------------------------------------------------------------

PAST = [
    ("unit_w", 0.49), ("unit_w", 100.01), ("unit_l", 0.79), ("unit_l", 20.01),
    ("base", 0), ("base", 1025), ("dummies", -1), ("dummies", 33),
    ("bits", [1]), ("bits", [1, 2, 4, 8, 16, 32, 64, 128, 256]), ("bits", [0, 0]),
    ("bits", [1, 513]), ("order", []), ("order", ["B"] * 17),
    ("switch_w", 0.46), ("switch_w", 100.01), ("switch_l", 0.79), ("switch_l", 20.01),
    ("unit_ring", "deep_nwell"), ("switch_ring", "nwell"),
]


@pytest.mark.parametrize("key, value", PAST)
def test_value_past_limit(dac_params, key, value):
    refused(dict(dac_params, **{key: value}), key)


AT = [
    ("unit_w", 0.5), ("unit_w", 100.0), ("unit_l", 0.8), ("unit_l", 20.0),
    ("base", 1), ("base", 1024), ("dummies", 0), ("dummies", 32),
    ("bits", [1, 2]), ("bits", [1, 2, 4, 8, 16, 32, 64, 128]), ("bits", [512, 1]),
    ("order", ["B"]), ("order", ["B"] * 16),
    ("switch_w", 0.47), ("switch_w", 100.0), ("switch_l", 0.8), ("switch_l", 20.0),
]


@pytest.mark.parametrize("key, value", AT)
def test_value_at_limit_passes_its_field(dac_params, key, value):
    checked = check(dict(dac_params, **{key: value}), trim_dac.SCHEMA, "trim_dac")
    assert checked[key] == value


@pytest.mark.parametrize("change", [
    {"unit_l": 0.8}, {"unit_l": 20.0}, {"switch_w": 0.47}, {"switch_l": 0.8},
    {"switch_l": 20.0}, {"unit_w": 0.55, "unit_l": 2.0},
])
def test_set_at_limit_is_planned(dac_params, change):
    dac(dict(dac_params, **change))


@pytest.mark.parametrize("key, value", [("base", True), ("base", 120.0), ("unit_w", "0.5"),
                                        ("bits", "1 2 4 8 16"), ("bits", [1, 2.0]),
                                        ("order", "DBB"), ("unit_ring", 1)])
def test_wrong_type(dac_params, key, value):
    with pytest.raises(ParameterError, match="expected") as error:
        check(dict(dac_params, **{key: value}), trim_dac.SCHEMA, "trim_dac")
    assert error.value.key == f"trim_dac.{key}"


# -----------------------------------------------------------------------------
# Drawing grid
# -----------------------------------------------------------------------------

# Magic's generator draws W and L on a 10 nm grid, so a value on the 5 nm
# grid between two of its points is refused too.
GRID_POINTS = {"unit_w": 0.51, "unit_l": 8.01, "switch_w": 2.01, "switch_l": 1.01}


@pytest.mark.parametrize("key", sorted(GRID_POINTS))
def test_on_the_grid(dac_params, key):
    dac(dict(dac_params, **{key: GRID_POINTS[key]}))


@pytest.mark.parametrize("key", sorted(GRID_POINTS))
@pytest.mark.parametrize("offset", [-0.005, 0.005, -0.001, 0.001, 0.009])
def test_off_the_grid(dac_params, key, offset):
    value = round(GRID_POINTS[key] + offset, 6)
    with pytest.raises(ParameterError, match="grid") as error:
        check(dict(dac_params, **{key: value}), trim_dac.SCHEMA, "trim_dac")
    assert error.value.key == f"trim_dac.{key}"


# -----------------------------------------------------------------------------
# Order and counts
# -----------------------------------------------------------------------------

def rows(params):
    return list(params["order"])


def swapped(order, row, first, second):
    text = list(order[row])
    text[first], text[second] = text[second], text[first]
    return order[:row] + ["".join(text)] + order[row + 1:]


def test_order_bad_symbol(dac_params):
    order = rows(dac_params)
    order[4] = order[4].replace("0", "5")
    refused(dict(dac_params, order=order), "order", "'5'")


def test_order_ragged(dac_params):
    order = rows(dac_params)
    order[1] += "B"
    refused(dict(dac_params, order=order, base=121), "order", "ragged")


def test_order_empty_row(dac_params):
    refused(dict(dac_params, order=rows(dac_params) + [""]), "order", "row 10 is empty")


def even_row(length):
    """One row of bits of 2 and 4 units, symmetric about its middle."""
    row = ["B"] * length
    for column in (0, length // 2 - 1):
        row[column] = row[length - 1 - column] = "1" if column == 0 else "0"
    row[length // 4] = row[length - 1 - length // 4] = "1"
    return "".join(row)


def test_row_as_long_as_a_device(dac_params):
    small = dict(dac_params, bits=[2, 4], dummies=0)
    dac(dict(small, base=58, order=[even_row(64)]))
    refused(dict(small, base=60, order=[even_row(66)]), "order", "more than the 64 fingers")
    refused(dict(small, base=59, order=[even_row(64) + "B"]), "order", "more than the 64 fingers")


@pytest.mark.parametrize("key, value, what", [
    ("base", 119, "120 base units"), ("base", 121, "120 base units"),
    ("dummies", 1, "2 dummies"), ("dummies", 3, "2 dummies"),
])
def test_count_differs_from_the_order(dac_params, key, value, what):
    refused(dict(dac_params, **{key: value}), "order", what)


def test_bit_count_differs_from_the_order(dac_params):
    order = rows(dac_params)
    order[1] = order[1].replace("2", "B", 1)
    refused(dict(dac_params, order=order, base=121), "order", "3 units of bit 2")


def test_bits_not_binary_weighted(dac_params):
    refused(dict(dac_params, bits=[1, 2, 4, 8, 15]), "bits", "binary-weighted")
    refused(dict(dac_params, bits=[2, 1, 4, 8, 16]), "bits", "binary-weighted")


def test_dummy_inside_a_row(dac_params):
    order = swapped(rows(dac_params), 0, 0, 1)
    refused(dict(dac_params, order=order), "order", "dummy in column 2")


def test_dummies_at_both_ends_need_an_even_run(dac_params):
    small = dict(dac_params, bits=[2, 4])
    dac(dict(small, base=56, order=["D" + even_row(62) + "D"]))

    # 61 units between the dummies leave one of them on a drain strip
    row = ["D"] + ["B"] * 61 + ["D"]
    for column in (30, 10, 20):
        row[column] = row[62 - column] = "0" if column == 30 else "1"
    refused(dict(small, base=55, order=["".join(row)]), "order", "even number")


# -----------------------------------------------------------------------------
# Shared centroid
# -----------------------------------------------------------------------------

def test_block_order_centres_every_bit(dac_params):
    block = dac(dac_params)
    slots = block.slots()
    middle = [(min(s[axis] for s in slots) + max(s[axis] for s in slots)) / 2 for axis in (1, 2)]
    for index in range(5):
        assert block.centroid(str(index)) == pytest.approx(middle, abs=1e-9)
    assert block.centroid("0123") == pytest.approx(block.centroid("4"), abs=1e-9)


@pytest.mark.parametrize("row, first, second, bit", [
    (4, 8, 7, "bit 0"),            # the single unit one column off the centre
    (0, 8, 9, "bit 1"),
    (1, 4, 5, "bit 2"),
    (2, 2, 3, "bit 3"),
    (3, 1, 0, "bit 4"),
    (5, 15, 16, "bit 4"),
])
def test_bit_moved_off_the_centre(dac_params, row, first, second, bit):
    order = swapped(rows(dac_params), row, first, second)
    refused(dict(dac_params, order=order), "order", bit)


def test_mirrored_moves_keep_the_centre(dac_params):
    # a bit 3 unit moved one column out in both of its rows
    order = swapped(rows(dac_params), 2, 2, 1)
    order = swapped(order, 6, 14, 15)
    dac(dict(dac_params, order=order))


def test_upper_bit_and_the_bits_below_share_a_centroid(dac_params):
    small = dict(dac_params, bits=[1, 2], dummies=0)
    dac(dict(small, base=2, order=["1B0B1"]))

    # With four columns the single unit can come within half a column of the
    # centre, but bit 1 sits on it.
    refused(dict(small, base=1, order=["10B1"]), "order", "differ in centroid by 4.145 um in x")
    refused(dict(small, base=1, order=["1B01"]), "order", "differ in centroid by -4.145 um in x")


def test_rows_count_in_y(dac_params):
    # the bit 1 unit of the top row and the base unit under it change rows
    order = rows(dac_params)
    upper, lower = list(order[0]), list(order[1])
    upper[8], lower[8] = lower[8], upper[8]
    order[:2] = ["".join(upper), "".join(lower)]
    refused(dict(dac_params, order=order), "order", "bit 1 lies .* in y")


# -----------------------------------------------------------------------------
# Latch-up reach of both rings
# -----------------------------------------------------------------------------

ELEVEN_ROWS = (["DBBBB"] + ["BBBBB"] * 3 + ["B1BBB", "BB0BB", "BBB1B"] + ["BBBBB"] * 3
               + ["BBBBD"])


def test_ring_reach_limit():
    assert trim_dac.reach_side("nwell") == pytest.approx(28.36)
    assert trim_dac.reach_side("ptap") == pytest.approx(28.36)


@pytest.mark.parametrize("change, key", [
    ({"switch_w": 27.61}, None),              # nfet ring 28.355 um high
    ({"switch_w": 27.62}, "switch_w"),        # 28.365 um
    ({"unit_w": 0.63}, None),                 # n-well ring 28.355 um high
    ({"unit_w": 0.64}, "order"),              # 28.41 um
])
def test_ring_reach(dac_params, change, key):
    params = dict(dac_params, **change)
    if key is None:
        block = dac(params)
        for box in (block.plan.nwell_box, block.plan.ptap_box):
            assert min(box[2] - box[0], box[3] - box[1]) <= 28.36 + 1e-9
        return
    refused(params, key, "LU.")


def test_more_rows_reach_past(dac_params):
    # eleven rows 2.875 um apart and the switch row stand 33.39 um high
    error = refused(dict(dac_params, bits=[1, 2], base=50, order=ELEVEN_ROWS), "order", "LU.3")
    assert "54.61 um by 33.39 um" in str(error)



@pytest.mark.parametrize("unit_l, message", [
    (3.62, None),                                   # 28.33 um wide, 33.39 um high
    (3.63, "28.39 um by 33.39 um"),
])
def test_narrow_nwell_ring_reach(dac_params, unit_l, message):
    # the switch row sets the width of a ring taller than it is wide
    params = dict(dac_params, bits=[1, 2], base=50, order=ELEVEN_ROWS, unit_l=unit_l)
    if message is None:
        dac(params)
    else:
        assert message in str(refused(params, "order", "LU.3"))


@pytest.mark.parametrize("unit_l, message", [
    (7.11, None),                                   # 28.36 um wide, 40.745 um high
    (7.12, "28.39 um by 40.745 um"),
])
def test_narrow_ptap_ring_reach(dac_params, unit_l, message):
    params = dict(dac_params, bits=[1, 2], dummies=0, base=2, order=["1B0B1"], unit_l=unit_l,
                  switch_w=40.0)
    if message is None:
        dac(params)
    else:
        assert message in str(refused(params, "switch_w", "LU.2"))

# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------

FILES = [
    ("dac_garbled.toml", "trim_dac"),
    ("dac_unknown_key.toml", "trim_dac.unit_pitch"),
    ("dac_wrong_type.toml", "trim_dac.base"),
    ("dac_missing_key.toml", "trim_dac.switch_l"),
    ("dac_off_grid_length.toml", "trim_dac.unit_l"),
    ("dac_order_centroid.toml", "trim_dac.order"),
    ("dac_latchup.toml", "trim_dac.switch_w"),
    ("dac_bits_unweighted.toml", "trim_dac.bits"),
    ("dac_narrow_switch.toml", "trim_dac.switch_w"),
    ("quad_base.toml", "trim_dac"),
    ("no_such_file.toml", "trim_dac"),
]


@pytest.mark.parametrize("case, key", FILES)
def test_bad_file(cases, case, key):
    with pytest.raises(ParameterError) as error:
        TrimDac.from_file(cases / case)
    assert error.value.key == key


@pytest.mark.parametrize("case, key", FILES)
def test_bad_set_writes_nothing(cases, tmp_path, capsys, case, key):
    out = tmp_path / "build"
    assert main(["trim_dac", str(cases / case), "--out", str(out)]) == 2
    assert not out.exists()
    assert f"bad parameter {key}" in capsys.readouterr().err


@pytest.mark.magic
def test_narrowest_switch_builds(cases, tmp_path):
    assert main(["trim_dac", str(cases / "dac_narrowest_switch.toml"), "--out",
                 str(tmp_path)]) == 0


# -----------------------------------------------------------------------------
# Drawn layout
# -----------------------------------------------------------------------------

@pytest.mark.magic
@pytest.mark.parametrize("case", ["dac_base.toml", "dac_small.toml"])
def test_built_layout(tmp_path, cases, case):
    block = TrimDac.from_file(cases / case)
    gds, spice = block.build(tmp_path)
    top, region = drawn(gds)

    # outline as predicted
    box = top.dbbox()
    assert (box.width(), box.height()) == pytest.approx(block.size(), abs=0.005)

    # unit gates where the plan puts them
    w, l = block.params["unit_w"], block.params["unit_l"]
    gates = (region(kit.POLY) & region(kit.DIFF)).merged()
    found = {}
    for polygon in gates.each():
        gate = polygon.bbox()
        found[(round(gate.center().x / 1000, 3), round(gate.center().y / 1000, 3))] = (
            gate.width() / 1000, gate.height() / 1000)
    slots = block.slots()
    for symbol, x, y in slots:
        assert found[(round(x, 3), round(y, 3))] == pytest.approx((l, w), abs=1e-6)
    assert len(found) == len(slots) + 4 * len(block.bits)

    # every segment and the base leg centred, by the nets the drawing wires
    from ensemble_loops.flow import centroid_check
    result = centroid_check.check_file(gds, ["G", "Q"], "VDD")
    assert not result.off and not result.apart, "\n".join(result.off + result.apart)
    assert (result.groups, result.units, result.dummies) == (
        len(block.bits) + 1, block.params["base"] + sum(block.bits), block.params["dummies"])

    # every pfet gate inside the n-well, every nfet gate outside it
    nwell = region(kit.NWELL)
    assert (gates - nwell).count() == len(block.bits)
    assert ".subckt trim_dac " in Path(spice).read_text()


@pytest.mark.magic
def test_pins_on_metal2(tmp_path, cases):
    block = TrimDac.from_file(cases / "dac_base.toml")
    gds, _ = block.build(tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    labels = layout.layer(*kit.LABEL[kit.MET2])
    names = {shape.text.string for shape in layout.top_cell().shapes(labels).each()
             if shape.is_text()}
    assert names == set(block.ports)


def test_size_from_the_rules(dac_params, monkeypatch):
    from ensemble_loops.flow import device
    monkeypatch.setattr(device, "generate", lambda *args, **kwargs: pytest.fail("drew a device"))

    # nine rows 2.875 um apart under the switch row, the nfet ring 0.5 um
    # above the n-well and reaching past it on the right, then the column lines
    block = dac(dac_params)
    ring = 0.6 + 0.41 + 0.33
    ptap = 0.6 + 0.41 + 0.125
    column = 3 * 8.0 + 4 * 0.29 + 0.37 + 0.6 + 1.95 + 1.0
    nfets_right = 4 * column + 3 * 8.0 + 4 * 0.29 + 0.37 + 0.6 + 1.95 + ptap
    columns = 1.0 + 7 * 0.8 + 0.4 + 0.5
    nwell_top = 0.35 + 9 * 2.875 + 1.315 + 0.1
    top = nwell_top + ring + 0.5 + ptap + 2.645 + 0.1 + ptap + 0.3
    width, height = block.size()
    assert width == pytest.approx(ring + nfets_right + columns, abs=1e-6)
    assert height == pytest.approx(ring + top, abs=1e-6)


# -----------------------------------------------------------------------------
# Extracted netlist of the sign-off run
# -----------------------------------------------------------------------------

EXTRACTED = ROOT / "build" / "signoff" / "muldiv" / "netlists" / "trim_dac.spice"
WRITTEN   = ROOT / "build" / "spice" / "trim_dac.spice"


def test_terminal_totals_see_a_moved_dummy(dac_params):
    text = dac(dac_params).subckt()
    moved = text.replace("XMPDUMMY1 VDD VDD VDD VDD", "XMPDUMMY1 Q Q Q Q")
    assert moved != text
    assert widths_by_terminals(moved) != widths_by_terminals(text)
    swapped = text.replace("XMPB1 Q G VDD VDD", "XMPB1 VDD G Q VDD")
    assert swapped != text
    assert widths_by_terminals(swapped) == widths_by_terminals(text)
    assert widths_by_terminals(text.replace("GS0", "gs0")) == widths_by_terminals(text)


# The sign-off's LVS leaves out a device whose terminals share one net, so the
# dummies are compared here. Magic writes internal nets in lower case.
@pytest.mark.after_signoff
def test_extracted_devices_match_the_written_netlist():
    assert EXTRACTED.exists(), f"{EXTRACTED} missing: run signoff first"
    extracted = widths_by_terminals(EXTRACTED.read_text())
    assert extracted, f"{EXTRACTED} holds no device"
    assert extracted == widths_by_terminals(WRITTEN.read_text())
