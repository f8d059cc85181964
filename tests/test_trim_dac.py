# -----------------------------------------------------------------------------
# test_trim_dac.py   Parameters, order, netlist and layout of the output array
# -----------------------------------------------------------------------------

import re
import subprocess
import sys
import tomllib
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from ensemble_loops.__main__ import PRIMITIVES, main
from ensemble_loops.flow import kit
from ensemble_loops.flow.centroid_check import extract, flattened
from ensemble_loops.flow.netlist import widths_by_terminals
from ensemble_loops.flow.params import ParameterError, check, load
from ensemble_loops.muldiv import calibration, schematic
from ensemble_loops.muldiv.design import Design, array_params
from ensemble_loops.primitives import trim_dac
from ensemble_loops.primitives.array_order import arrange
from ensemble_loops.primitives.guard_ring import OUTERS
from ensemble_loops.primitives.trim_dac import CASCODE_KEYS, TrimDac
from conftest import drawn

ROOT      = Path(__file__).resolve().parent.parent
CASES     = ROOT / "tests" / "cases"
BLOCK_SET = ROOT / "params" / "trim_dac.toml"
BITS      = [1, 2, 4, 8, 16]


@pytest.fixture
def dac_params(cases):
    return load(cases / "dac_base.toml", "trim_dac", trim_dac.SCHEMA)


@pytest.fixture
def small_params(cases):
    return load(cases / "dac_small.toml", "trim_dac", trim_dac.SCHEMA)


def dac(params):
    # a loaded set holds None for an absent optional key, which TOML cannot say
    given = {key: value for key, value in params.items() if value is not None}
    return TrimDac(check(given, trim_dac.SCHEMA, "trim_dac"))


def refused(params, key, match=None):
    with pytest.raises(ParameterError, match=match) as error:
        dac(params)
    assert error.value.key == f"trim_dac.{key}"
    return error.value


def without(params, *keys):
    return {key: value for key, value in params.items() if key not in keys}


def arranged(params, inputs, base, bits, rows):
    """A set of the counts given, in the order that arrange() writes."""
    order = arrange(inputs, base, bits, rows)
    params = dict(params, input=inputs, base=base, bits=bits,
                  dummies=sum(row.count("D") for row in order), order=order)
    return params if inputs else without(params, *CASCODE_KEYS)


def offsets(block):
    """Centroid of every leg and bit from the centre of the array, by symbol (um)."""
    slots = [slot for slot in block.slots() if slot[0] != trim_dac.DUMMY]
    centre = [(min(s[axis] for s in slots) + max(s[axis] for s in slots)) / 2 for axis in (1, 2)]
    symbols = sorted({slot[0] for slot in slots})
    return {symbol: tuple(block.centroid(symbol)[axis] - centre[axis] for axis in (0, 1))
            for symbol in symbols}


# -----------------------------------------------------------------------------
# The block's set
# -----------------------------------------------------------------------------

def test_registered():
    assert PRIMITIVES["trim_dac"] is TrimDac


def test_block_set_follows_the_design():
    params = tomllib.loads(BLOCK_SET.read_text())["trim_dac"]
    design = Design()
    assert params == array_params(design)
    assert (params["unit_w"], params["unit_l"]) == (design.unit.w, design.unit.l)
    assert design.unit.nf == 1 and design.switch.nf == 1
    assert (params["input"], params["base"]) == (design.inputs, design.base)
    assert (params["switch_w"], params["switch_l"]) == (design.switch.w, design.switch.l)
    assert (params["cascode_w"], params["cascode_l"], params["cascode_fingers"]) == (
        design.pcascode.w, design.pcascode.l, design.pcascode.nf)
    assert params["bits"] == list(calibration.BITS)
    assert len(params["order"]) == design.array_rows
    assert params["dummies"] == 2 * design.array_rows
    TrimDac.from_file(BLOCK_SET)


def test_unit_test_set_is_the_block_set(dac_params, cases):
    block = load(BLOCK_SET, "trim_dac", trim_dac.SCHEMA)
    assert dict(dac_params, buffered=True) == block
    assert load(cases / "dac_buffered.toml", "trim_dac", trim_dac.SCHEMA) == block


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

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


def block_cell():
    return next(cell for cell in schematic.cells(Design()) if cell.name == "trim_dac")


def test_netlist_matches_the_block_schematic():
    cell = block_cell()
    written = TrimDac.from_file(BLOCK_SET)
    assert list(written.ports) == [name for name, _ in cell.ports]
    totals, dummies = netlist_devices(written.subckt())
    assert (totals, dummies) == schematic_devices(cell)
    assert dummies == {("pfet", 0.5, 8.0): 22}
    assert totals[("pfet", 8.0, ("PI", "VDD"), "G", "VDD")] == pytest.approx(135 * 0.5)
    assert totals[("pfet", 2.0, ("M", "PI"), "CP", "PI")] == pytest.approx(40.0)


@pytest.mark.parametrize("old, new", [
    ("XMPS4_1 Q GS4", "XMPS4_1 Q GS3"),
    ("XMPDUMMY1 VDD VDD VDD VDD", "XMPDUMMY1 Q VDD VDD VDD"),
    ("XMPI1 PI G", "XMPI1 Q G"),
    ("XMPIC G CP PI PI", "XMPIC G CP PI VDD"),
    ("XMPOC OUT CP Q Q", "XMPOC OUT CP Q VDD"),
])
def test_netlist_comparison_sees_a_moved_unit(dac_params, old, new):
    text = dac(dac_params).subckt()
    assert old in text
    assert netlist_devices(text.replace(old, new, 1)) != schematic_devices(block_cell())


def test_ports(dac_params, small_params):
    trims = [f"TRIM{index}" for index in range(5)]
    assert list(dac(dac_params).ports) == ["VDD", "VSS", "G", "CP", "Q", "OUT"] + trims
    assert list(dac(small_params).ports) == ["VDD", "VSS", "G", "Q"] + trims[:4]
    assert list(dac(dict(dac_params, buffered=True)).ports) == [
        "VDD", "VSS", "G", "M", "CP", "Q", "OUT"] + trims


def test_cascodes_in_the_subckt(dac_params, small_params):
    lines = dac(dac_params).subckt().splitlines()
    cascodes = [line.split() for line in lines if line.startswith(("XMPIC", "XMPOC"))]
    assert [words[:5] for words in cascodes] == [["XMPIC", "G", "CP", "PI", "PI"],
                                                 ["XMPOC", "OUT", "CP", "Q", "Q"]]
    for words in cascodes:
        assert words[6:] == ["L=2", "W=40", "nf=4"]
    assert "* cascodes W = 40 um, L = 2 um, 4 fingers, body on source" in lines

    # no input leg, no cascodes and no PI net
    text = dac(small_params).subckt()
    assert "MPIC" not in text and "MPOC" not in text and " PI " not in text
    assert small_params["input"] == 0 and "input 0," in text


@pytest.mark.parametrize("buffered, drain", [(False, "G"), (True, "M")])
def test_input_cascode_drain_in_the_subckt(dac_params, buffered, drain):
    lines = dac(dict(dac_params, buffered=buffered)).subckt().splitlines()
    ports = next(line for line in lines if line.startswith(".subckt")).split()[2:]
    devices = {line.split()[0]: line.split()[1:5] for line in lines if line.startswith("X")}
    assert ("M" in ports) == buffered
    assert devices["XMPIC"] == [drain, "CP", "PI", "PI"]
    assert [name for name, nets in devices.items() if "M" in nets] == (
        ["XMPIC"] if buffered else [])
    assert ("XMPIC" in [name for name, nets in devices.items() if "G" in nets]) != buffered
    assert ("* input cascode drain on M, apart from G" in lines) == buffered


# -----------------------------------------------------------------------------
# Values just past each limit, and at it
# -----------------------------------------------------------------------------

PAST = [
    ("unit_w", 0.49), ("unit_w", 100.01), ("unit_l", 1.34), ("unit_l", 20.01),
    ("input", -1), ("input", 1025), ("base", 0), ("base", 1025), ("dummies", 1), ("dummies", 65),
    ("bits", [1]), ("bits", [1, 2, 4, 8, 16, 32, 64, 128, 256]), ("bits", [0, 0]),
    ("bits", [1, 513]), ("order", []), ("order", ["DBD"] * 17),
    ("switch_w", 0.46), ("switch_w", 100.01), ("switch_l", 0.79), ("switch_l", 20.01),
    ("cascode_w", 1.49), ("cascode_w", 1000.01), ("cascode_l", 0.59), ("cascode_l", 20.01),
    ("cascode_fingers", 0), ("cascode_fingers", 65),
    ("unit_ring", "deep_nwell"), ("switch_ring", "nwell"),
]


@pytest.mark.parametrize("key, value", PAST)
def test_value_past_limit(dac_params, key, value):
    refused(dict(dac_params, **{key: value}), key)


AT = [
    ("unit_w", 0.5), ("unit_w", 100.0), ("unit_l", 1.35), ("unit_l", 20.0),
    ("input", 0), ("input", 1024), ("base", 1), ("base", 1024), ("dummies", 2), ("dummies", 64),
    ("bits", [1, 2]), ("bits", [1, 2, 4, 8, 16, 32, 64, 128]), ("bits", [512, 1]),
    ("order", ["DBD"]), ("order", ["DBD"] * 16),
    ("switch_w", 0.47), ("switch_w", 100.0), ("switch_l", 0.8), ("switch_l", 20.0),
    ("cascode_w", 1.5), ("cascode_w", 1000.0), ("cascode_l", 0.6), ("cascode_l", 20.0),
    ("cascode_fingers", 1), ("cascode_fingers", 64),
]


@pytest.mark.parametrize("key, value", AT)
def test_value_at_limit_passes_its_field(dac_params, key, value):
    checked = check(dict(dac_params, **{key: value}), trim_dac.SCHEMA, "trim_dac")
    assert checked[key] == value


@pytest.mark.parametrize("change", [
    {"unit_l": 1.35}, {"unit_l": 20.0}, {"switch_w": 0.47}, {"switch_l": 0.8},
    {"switch_l": 20.0}, {"unit_w": 0.55, "unit_l": 2.0}, {"cascode_w": 6.0},
    {"cascode_w": 1.5, "cascode_fingers": 1}, {"cascode_w": 96.0, "cascode_fingers": 64},
    {"cascode_l": 0.6}, {"cascode_l": 20.0},
])
def test_set_at_limit_is_planned(dac_params, change):
    dac(dict(dac_params, **change))


@pytest.mark.parametrize("key, value", [("base", True), ("base", 120.0), ("unit_w", "0.5"),
                                        ("bits", "1 2 4 8 16"), ("bits", [1, 2.0]),
                                        ("order", "DBBD"), ("unit_ring", 1), ("input", True),
                                        ("input", 135.0), ("cascode_fingers", 4.0),
                                        ("cascode_w", "40")])
def test_wrong_type(dac_params, key, value):
    with pytest.raises(ParameterError, match="expected") as error:
        check(dict(dac_params, **{key: value}), trim_dac.SCHEMA, "trim_dac")
    assert error.value.key == f"trim_dac.{key}"


def test_input_leg_is_optional(small_params, cases):
    assert "input" not in tomllib.loads((cases / "dac_small.toml").read_text())["trim_dac"]
    assert small_params["input"] == 0
    assert all(small_params[key] is None for key in CASCODE_KEYS)
    assert not dac(small_params).has_input


# -----------------------------------------------------------------------------
# Drawing grid
# -----------------------------------------------------------------------------

# Magic's generator draws W and L on a 10 nm grid, so a value on the 5 nm
# grid between two of its points is refused too.
GRID_POINTS = {"unit_w": 0.51, "unit_l": 8.01, "switch_w": 2.01, "switch_l": 1.01,
               "cascode_w": 40.04, "cascode_l": 2.01}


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
# Input leg and cascodes
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("keys", [("cascode_w",), ("cascode_l",), ("cascode_fingers",),
                                  ("cascode_l", "cascode_fingers"), CASCODE_KEYS])
def test_input_leg_needs_its_cascodes(dac_params, keys):
    refused(without(dac_params, *keys), keys[0], "needs its two cascodes")


@pytest.mark.parametrize("given", [
    {"cascode_w": 40.0}, {"cascode_l": 2.0}, {"cascode_fingers": 4},
    {"cascode_l": 2.0, "cascode_fingers": 4},
    {"cascode_w": 40.0, "cascode_l": 2.0, "cascode_fingers": 4},
])
def test_cascodes_need_an_input_leg(small_params, given):
    refused(dict(small_params, **given), next(iter(given)), "set has none")


def test_block_set_without_its_input_leg(dac_params):
    refused(dict(dac_params, input=0), "cascode_w", "set has none")


# -----------------------------------------------------------------------------
# Buffered gate line
# -----------------------------------------------------------------------------

def test_unbuffered_by_default(dac_params, small_params):
    assert dac_params["buffered"] is False and small_params["buffered"] is False
    assert not dac(dac_params).buffered
    assert not TrimDac(without(dac_params, "buffered")).buffered


def test_buffered_accepted(dac_params):
    assert dac(dict(dac_params, buffered=True)).buffered


def test_buffered_needs_an_input_leg(small_params):
    refused(dict(small_params, buffered=True), "buffered", "no input leg")
    assert not dac(dict(small_params, buffered=False)).buffered


@pytest.mark.parametrize("value", [1, 0, 1.0, "true", [True]])
def test_buffered_not_a_bool(dac_params, value):
    with pytest.raises(ParameterError, match="expected bool") as error:
        check(dict(dac_params, buffered=value), trim_dac.SCHEMA, "trim_dac")
    assert error.value.key == "trim_dac.buffered"


@pytest.mark.parametrize("case, value", [("dac_small.toml", "true"), ("dac_base.toml", "1"),
                                         ("dac_base.toml", '"yes"')])
def test_bad_buffered_file_writes_nothing(cases, tmp_path, capsys, case, value):
    path = tmp_path / case
    path.write_text((cases / case).read_text() + f"buffered = {value}\n")
    out = tmp_path / "build"
    assert main(["trim_dac", str(path), "--out", str(out)]) == 2
    assert not out.exists()
    assert "bad parameter trim_dac.buffered" in capsys.readouterr().err


# M takes the band level below the cascode tracks, beside GS4 when the set
# has five bits or more, and a level of its own below them otherwise.
@pytest.mark.parametrize("inputs, base, bits, rows_count, taller", [
    (135, 120, BITS, 11, False), (4, 3, [1, 2], 1, True),
])
def test_buffered_column_and_band(dac_params, inputs, base, bits, rows_count, taller):
    params = arranged(dac_params, inputs, base, bits, rows_count)
    plain, buffered = dac(params), dac(dict(params, buffered=True))
    expected = list(plain.plan.columns)
    expected.insert(expected.index("G") + 1, "M")
    assert list(buffered.plan.columns) == expected

    lowest = min(plain.plan.band.values())
    assert buffered.plan.band["M"] == pytest.approx(lowest - (0.8 if taller else 0.0))
    width, height = plain.size()
    assert buffered.size() == pytest.approx((width + 0.8, height + (0.8 if taller else 0.0)),
                                            abs=1e-6)


@pytest.mark.parametrize("cascode_w, fingers, key", [
    (5.96, 4, "cascode_w"),            # 1.49 um a finger
    (6.0, 4, None),                    # 1.5 um
    (2.98, 2, "cascode_w"),
    (3.0, 2, None),
    (40.02, 4, "cascode_w"),           # 10.005 um, off the generator's grid
    (40.04, 4, None),
])
def test_cascode_finger_width(dac_params, cascode_w, fingers, key):
    params = dict(dac_params, cascode_w=cascode_w, cascode_fingers=fingers)
    if key is None:
        dac(params)
    else:
        refused(params, key, "fingers of")


# -----------------------------------------------------------------------------
# Order and counts
# -----------------------------------------------------------------------------

def rows(params):
    return list(params["order"])


def swapped(order, *pairs):
    """The order with the units of each pair of (row, column) swapped, columns as written."""
    grid = [list(row) for row in order]
    for (row, column), (other_row, other_column) in pairs:
        grid[row][column], grid[other_row][other_column] = (grid[other_row][other_column],
                                                            grid[row][column])
    return ["".join(row) for row in grid]


def test_order_bad_symbol(dac_params):
    order = rows(dac_params)
    order[5] = order[5].replace("0", "5")
    refused(dict(dac_params, order=order), "order", "'5'")


def test_order_ragged(dac_params):
    order = rows(dac_params)
    order[1] = order[1][:-1] + "BD"
    refused(dict(dac_params, order=order, base=121), "order", "ragged")


@pytest.mark.parametrize("row, moved, lengths", [
    (1, -1, "[13, 15]"), (1, 1, "[15, 13]"), (10, -1, "[13, 15]"), (10, None, "[28]"),
])
def test_split_at_another_place(dac_params, row, moved, lengths):
    order = rows(dac_params)
    plain = order[row].replace("|", "")
    order[row] = plain if moved is None else plain[:14 + moved] + "|" + plain[14 + moved:]
    refused(dict(dac_params, order=order), "order",
            re.escape(f"row {row + 1} has devices of {lengths} units and row 1 of [14, 14]"))


def test_order_empty_row(dac_params):
    refused(dict(dac_params, order=rows(dac_params) + [""]), "order", "row 12 is empty")
    refused(dict(dac_params, order=rows(dac_params) + ["|"]), "order", "row 12 is empty")


@pytest.mark.parametrize("order, key", [
    (["DB1B|01BD"], None),
    (["DB1B|01BD", "|DB1B01BD"], "order"),
    (["DB1B|01BD", "DB1B01BD|"], "order"),
])
def test_device_of_no_units(small_params, order, key):
    params = dict(small_params, base=3 * len(order), bits=[1, 2], dummies=2 * len(order),
                  order=order)
    if key is None:
        dac(params)
    else:
        refused(params, key)


def test_row_as_long_as_a_device(small_params):
    # one row of two devices, each of its dummy and 63 or 64 units
    dac(arranged(small_params, 0, 120, [2, 4], 1))
    refused(arranged(small_params, 0, 122, [2, 4], 1), "order", "more than the 64 fingers")


def test_unsplit_row_as_long_as_a_device(small_params):
    fits = dict(arranged(small_params, 0, 56, [2, 4], 1))
    fits["order"] = [fits["order"][0].replace("|", "")]
    assert len(fits["order"][0]) == 64
    dac(fits)
    longer = dict(arranged(small_params, 0, 58, [2, 4], 1))
    longer["order"] = [longer["order"][0].replace("|", "")]
    refused(longer, "order", "more than the 64 fingers")


@pytest.mark.parametrize("key, value, what", [
    ("base", 119, "120 base units"), ("base", 121, "120 base units"),
    ("input", 134, "135 input units"), ("input", 136, "135 input units"),
    ("dummies", 21, "22 dummies"), ("dummies", 23, "22 dummies"),
])
def test_count_differs_from_the_order(dac_params, key, value, what):
    refused(dict(dac_params, **{key: value}), "order", what)


def test_bit_count_differs_from_the_order(dac_params):
    order = rows(dac_params)
    order[2] = order[2].replace("2", "B", 1)
    refused(dict(dac_params, order=order, base=121), "order", "3 units of bit 2")


def test_bits_not_binary_weighted(dac_params):
    refused(dict(dac_params, bits=[1, 2, 4, 8, 15]), "bits", "binary-weighted")
    refused(dict(dac_params, bits=[2, 1, 4, 8, 16]), "bits", "binary-weighted")


def test_dummy_inside_a_row(dac_params):
    order = rows(dac_params)
    order[1] = "DPPD" + order[1][4:]
    refused(dict(dac_params, order=order, base=119, dummies=23), "order", "dummy in column 4")


@pytest.mark.parametrize("row, end", [(0, 0), (0, -1), (10, 0), (10, -1)])
def test_row_without_a_dummy_at_one_end(dac_params, row, end):
    order = rows(dac_params)
    text = list(order[row])
    text[end] = "B"
    order[row] = "".join(text)
    refused(dict(dac_params, order=order, base=121, dummies=21), "order",
            f"row {row + 1} needs a dummy at both ends")


@pytest.mark.parametrize("pairs", [
    [((0, 2), (0, 3))],                # bit 4 left of an input pair, on its first strip
    [((0, 4), (0, 5))],                # a base unit right of one input unit
    [((1, 15), (1, 16))],              # an input unit first on the right device
], ids=["output_left", "output_right", "split"])
def test_input_and_output_on_one_drain_strip(dac_params, pairs):
    refused(dict(dac_params, order=swapped(rows(dac_params), *pairs)), "order",
            "puts an input unit beside an output unit")


def test_dummy_on_a_drain_strip(small_params):
    # an odd run of units between the dummies leaves the last one on a drain
    params = dict(small_params, base=3, bits=[1, 2], dummies=2)
    dac(dict(params, order=["DB1B01BD"]))
    refused(dict(params, base=4, order=["DB1B0B1BD"]), "order",
            "row 1 puts an input unit beside an output unit or a dummy on one drain strip")


@pytest.mark.parametrize("pairs, column", [
    ([((1, 4), (1, 6))], 7),           # a unit of bit 3 into a column of bit 2
    ([((0, 6), (0, 4))], 5),           # a unit of bit 2 into a column of bit 3
    ([((0, 2), (0, 6))], 3),
], ids=["three_into_two", "two_into_three", "exchanged"])
def test_column_holding_two_segments(small_params, pairs, column):
    refused(dict(small_params, order=swapped(rows(small_params), *pairs)), "order",
            f"column {column} holds two segments")


# -----------------------------------------------------------------------------
# Order from the counts
# -----------------------------------------------------------------------------

def twins_differ(order):
    """Positions whose twin, turned through 180 degrees, holds another symbol."""
    plain = [row.replace("|", "") for row in order]
    count, width = len(plain), len(plain[0])
    return {(row, column) for row in range(count) for column in range(width)
            if plain[row][column] != plain[count - 1 - row][width - 1 - column]}


def test_block_counts_arranged():
    order = arrange(135, 120, BITS, 11)
    assert order == tomllib.loads(BLOCK_SET.read_text())["trim_dac"]["order"]
    found = Counter("".join(order))
    assert found == {"P": 135, "B": 120, "0": 1, "1": 2, "2": 4, "3": 8, "4": 16, "D": 22,
                     "|": 11}
    assert len(order) == 11 and {row.index("|") for row in order} == {14}
    assert all(row[0] == row[-1] == "D" for row in order)


def test_every_unit_has_a_twin():
    order = arrange(135, 120, BITS, 11)
    assert twins_differ(order) == {(5, 13), (5, 14)}
    plain = order[5].replace("|", "")
    assert (plain[13], plain[14]) == ("0", "P")


def test_block_order_centres_every_leg(dac_params):
    found = offsets(dac(dac_params))
    for symbol in "B1234":
        assert found[symbol] == pytest.approx((0.0, 0.0), abs=1e-6), symbol
    assert found["P"] == pytest.approx((4.625 / 135, 0.0), abs=1e-6)
    assert found["0"] == pytest.approx((-4.625, 0.0), abs=1e-6)


def units_of(order):
    found = Counter("".join(order).replace("|", ""))
    del found["D"]
    return found


@pytest.mark.parametrize("inputs, base, bits, rows_count", [
    (135, 100, BITS, 7), (135, 140, BITS, 9), (135, 120, BITS, 11), (135, 120, BITS, 13),
    (135, 120, BITS, 7), (135, 140, BITS, 7), (0, 39, [1, 2, 4, 8], 3), (0, 120, [2, 4], 1),
    (4, 3, [1, 2], 1),
])
def test_other_counts_arrange_and_plan(dac_params, inputs, base, bits, rows_count):
    params = arranged(dac_params, inputs, base, bits, rows_count)
    block = dac(params)
    counts = Counter({"P": inputs, "B": base, **{str(index): units
                                                 for index, units in enumerate(bits)}})
    assert units_of(params["order"]) == +counts
    assert len(params["order"]) == rows_count
    odd = any(units % 2 for units in counts.values())
    assert len(twins_differ(params["order"])) == (2 if odd else 0)
    found = offsets(block)
    for symbol, units in counts.items():
        if units and units % 2 == 0:
            assert found[symbol] == pytest.approx((0.0, 0.0), abs=1e-6), symbol


def test_small_and_padded_sets_are_arranged(small_params, cases):
    assert arrange(0, 39, [1, 2, 4, 8], 3) == small_params["order"]
    padded = load(cases / "dac_padded.toml", "trim_dac", trim_dac.SCHEMA)
    assert arrange(135, 100, BITS, 11) == padded["order"]
    assert padded["dummies"] == 42
    dac(padded)


# The extra dummies of counts that do not fill the rows stand at the outer
# ends, those of an upper row at its left and their twins at the right.
@pytest.mark.parametrize("inputs, base, bits, rows_count, extra", [
    (135, 120, BITS, 7, 8), (135, 140, BITS, 7, 16), (135, 100, BITS, 11, 20),
    (135, 120, BITS, 10, 14),
    (135, 120, BITS, 12, 26), (0, 39, [1, 2, 4, 8], 4, 2), (0, 13, [1, 2], 3, 2),
    (0, 21, [1, 2], 3, 6),
])
def test_counts_that_do_not_fill_the_rows(inputs, base, bits, rows_count, extra):
    order = arrange(inputs, base, bits, rows_count)
    assert len(order) == rows_count
    assert sum(row.count("D") for row in order) == 2 * rows_count + extra
    assert units_of(order) == +Counter({"P": inputs, "B": base,
                                        **{str(index): units for index, units in enumerate(bits)}})
    assert {row.index("|") for row in order} == {len(order[0]) // 2}
    assert all("D" not in row.replace("|", "").strip("D") for row in order)
    assert len(twins_differ(order)) <= 2

    # leading extras in the upper rows, trailing ones in their twins
    plain = [row.replace("|", "") for row in order]
    lead = [len(row) - len(row.lstrip("D")) - 1 for row in plain]
    trail = [len(row) - len(row.rstrip("D")) - 1 for row in plain]
    for row in range(rows_count):
        twin = rows_count - 1 - row
        assert lead[row] == trail[twin]
        assert trail[row] == 0 if row < twin else lead[row] == 0
    assert sum(lead) == extra // 2


@pytest.mark.parametrize("inputs, base, bits, rows_count", [
    (135, 120, BITS, 10), (135, 120, BITS, 12), (0, 39, [1, 2, 4, 8], 4), (0, 13, [1, 2], 3),
    (0, 21, [1, 2], 3), (0, 10, [2, 4], 1), (0, 2, [2, 4], 1),
])
def test_arranged_order_is_planned(dac_params, inputs, base, bits, rows_count):
    dac(arranged(dac_params, inputs, base, bits, rows_count))


@pytest.mark.parametrize("inputs, base, bits, rows_count, message", [
    # three odd legs, and the block's counts with one more base unit
    (1, 1, [1, 2], 1, "leave no centre"),
    (135, 121, BITS, 11, "leave no centre"),
    (135, 120, BITS, 0, "leave no centre"),
    (0, 5, [1, 2], 1, "8 units leave 2 slots of 1 row empty, and no row can take extra"),
    (4, 1, [1, 2], 1, "8 units leave 2 slots of 1 row empty"),
    (0, 7, [1, 2], 2, "10 units leave 2 slots of 2 rows empty"),
    (0, 3, [1, 2], 3, "more extra dummies than units"),
    (0, 2, [2, 4], 2, "segments need more columns than a half holds"),
    (2, 1, [1, 2], 1, "2 input units do not fit the drain pairs left"),
    (10, 8, [2, 4], 2, "10 input units do not fit the drain pairs left"),
])
def test_counts_arrange_refuses(inputs, base, bits, rows_count, message):
    with pytest.raises(ParameterError, match=message) as error:
        arrange(inputs, base, bits, rows_count)
    assert error.value.key == "trim_dac.order"


@pytest.mark.parametrize("inputs, base, bits, rows_count", [
    (135, 120, BITS, 11), (0, 7, [1, 2], 1), (4, 3, [1, 2], 1), (0, 13, [1, 2], 3),
    (0, 6, [2, 4], 2), (0, 7, [1, 2, 4], 1),
])
def test_counts_next_to_a_refusal_arrange(inputs, base, bits, rows_count):
    assert len(arrange(inputs, base, bits, rows_count)) == rows_count


# -----------------------------------------------------------------------------
# Shared centroid
# -----------------------------------------------------------------------------

# Columns as written, the split at 14. Bit 0 and the input leg's single unit
# hold the innermost slots of row 5, 4.625 um either side of the centre.
MOVES = [
    ([((1, 13), (1, 15))], r"the input leg lies 0\.103 um .* in x"),
    ([((0, 5), (0, 7)), ((0, 6), (0, 8))], r"the input leg lies -0\.211 um .* in x"),
    ([((0, 13), (1, 13))], r"the input leg lies 0\.015 um .* in y"),
    ([((0, 15), (1, 15))], r"the input leg lies -0\.015 um .* in y"),
    ([((0, 1), (0, 2))], r"the base leg lies 0\.069 um .* in x"),
    ([((0, 26), (0, 27))], r"the base leg lies -0\.069 um .* in x"),
    ([((1, 5), (2, 5))], r"the base leg lies 0\.017 um .* in y"),
    ([((1, 5), (0, 5))], r"the base leg lies -0\.017 um .* in y"),
    ([((5, 13), (5, 17))], r"bit 0 lies 21\.205 um .* in x"),
    ([((5, 11), (5, 13))], r"bit 0 lies -21\.205 um .* in x"),
    ([((5, 13), (4, 13)), ((1, 5), (2, 5))], r"bit 0 lies 2\.025 um .* in y"),
    ([((0, 2), (0, 1)), ((5, 11), (5, 12))], r"bit 1 lies 4\.145 um .* in x"),
    ([((0, 26), (0, 27)), ((5, 17), (5, 16))], r"bit 1 lies -4\.145 um .* in x"),
    ([((1, 5), (2, 5)), ((5, 17), (4, 17))], r"bit 1 lies 1\.012 um .* in y"),
    ([((1, 5), (0, 5)), ((5, 11), (6, 11))], r"bit 1 lies -1\.012 um .* in y"),
    ([((0, 2), (0, 1)), ((2, 20), (2, 21))], r"bit 2 lies 2\.073 um .* in x"),
    ([((0, 26), (0, 27)), ((2, 8), (2, 7))], r"bit 2 lies -2\.073 um .* in x"),
    ([((1, 5), (2, 5)), ((8, 8), (7, 8))], r"bit 2 lies 0\.506 um .* in y"),
    ([((1, 5), (0, 5)), ((2, 8), (3, 8))], r"bit 2 lies -0\.506 um .* in y"),
    ([((0, 2), (0, 1)), ((1, 5), (1, 6))], r"bit 3 lies 1\.036 um .* in x"),
    ([((0, 26), (0, 27)), ((1, 5), (1, 4))], r"bit 3 lies -1\.036 um .* in x"),
]


@pytest.mark.parametrize("pairs, message", MOVES, ids=[
    f"{'input' if 'input' in text else 'base' if 'base' in text else text.split()[1]}"
    f"_{'-' if ' -' in text else '+'}{text[-1]}_{index}"
    for index, (_, text) in enumerate(MOVES)])
def test_unit_moved_off_the_centre(dac_params, pairs, message):
    refused(dict(dac_params, order=swapped(rows(dac_params), *pairs)), "order", message)


@pytest.mark.parametrize("pairs", [
    [((0, 2), (0, 1)), ((0, 26), (0, 27))],    # bit 4 one column out at both ends of a row
    [((5, 13), (5, 15))],                      # the two single units change sides
    [((1, 5), (1, 4)), ((9, 23), (9, 24))],    # bit 3 out in a row and in its twin
])
def test_mirrored_moves_keep_the_centre(dac_params, pairs):
    dac(dict(dac_params, order=swapped(rows(dac_params), *pairs)))


@pytest.mark.parametrize("pairs, side", [([], -1), ([((5, 13), (5, 15))], 1)],
                         ids=["bit_0_left", "bit_0_right"])
def test_upper_bit_and_the_bits_below(dac_params, pairs, side):
    # Bit 0 is the one odd group below bit 4, so the 15 units of bits 0 to 3
    # lie at most 4.625 / 15 um from bit 4 whenever bit 0 is within its own
    # allowance. No order that passes the other checks can fail this one.
    block = dac(dict(dac_params, order=swapped(rows(dac_params), *pairs)))
    upper, lower = block.centroid("4"), block.centroid("0123")
    assert lower[0] - upper[0] == pytest.approx(side * 4.625 / 15, abs=1e-6)
    assert lower[1] == pytest.approx(upper[1], abs=1e-6)


def test_small_set_odd_base_and_bit_0(small_params):
    found = offsets(dac(small_params))
    assert found["0"] == pytest.approx((1.625, 0.0), abs=1e-6)
    assert found["B"] == pytest.approx((-1.625 / 39, 0.0), abs=1e-6)
    for symbol in "123":
        assert found[symbol] == pytest.approx((0.0, 0.0), abs=1e-6)


# -----------------------------------------------------------------------------
# Latch-up reach of the rings
# -----------------------------------------------------------------------------

def test_ring_reach_limit():
    assert trim_dac.reach_side("nwell") == pytest.approx(28.36)
    assert trim_dac.reach_side("ptap") == pytest.approx(28.36)


@pytest.mark.parametrize("change, key", [
    ({"switch_w": 27.61}, None),              # nfet ring 28.355 um high
    ({"switch_w": 27.62}, "switch_w"),        # 28.365 um
    ({"unit_w": 0.86}, None),                 # n-well ring of the array 28.36 um high
    ({"unit_w": 0.87}, "order"),              # 28.48 um
])
def test_ring_reach(dac_params, change, key):
    params = dict(dac_params, **change)
    if key is None:
        block = dac(params)
        for box in (block.plan.nwell_box, block.plan.ptap_box):
            assert min(box[2] - box[0], box[3] - box[1]) <= 28.36 + 1e-9
        return
    refused(params, key, "LU.")


# Four fingers of 8 um set a ring 34.32 um wide, and two fingers of 40 um one
# 41.115 um high, so the other side of each is the short one.
@pytest.mark.parametrize("change, message", [
    ({"cascode_l": 8.0, "cascode_w": 108.96}, None),
    ({"cascode_l": 8.0, "cascode_w": 109.0}, "34.32 um by 28.365 um"),
    ({"cascode_w": 80.0, "cascode_fingers": 2, "cascode_l": 13.31}, None),
    ({"cascode_w": 80.0, "cascode_fingers": 2, "cascode_l": 13.32}, "28.38 um by 41.115 um"),
])
def test_cascode_ring_reach(dac_params, change, message):
    params = dict(dac_params, **change)
    if message is None:
        block = dac(params)
        for box in block.plan.cascode_boxes:
            assert min(box[2] - box[0], box[3] - box[1]) <= 28.36 + 1e-9
    else:
        assert message in str(refused(params, "cascode_w", "LU.3"))


def test_more_rows_reach_past(dac_params):
    # fifteen rows of the block's units stand 32.14 um high
    params = arranged(dac_params, 0, 87, [1, 2], 15)
    error = refused(params, "order", "LU.3")
    assert "by 32.14 um" in str(error)


@pytest.mark.parametrize("unit_l, message", [
    (3.05, None),
    (3.06, "28.42 um by 35.09 um"),
])
def test_narrow_nwell_ring_reach(small_params, unit_l, message):
    # thirteen rows of four units each, a ring taller than it is wide
    params = dict(arranged(small_params, 0, 75, [1, 2], 13), unit_l=unit_l)
    if message is None:
        box = dac(params).plan.nwell_box
        assert box[2] - box[0] <= 28.36 + 1e-9 < box[3] - box[1]
    else:
        assert message in str(refused(params, "order", "LU.3"))


@pytest.mark.parametrize("unit_l, message", [
    (7.24, None),
    (7.25, "28.38 um by 40.745 um"),
])
def test_narrow_ptap_ring_reach(small_params, unit_l, message):
    # two bits of wide nfets, a ring taller than it is wide
    params = dict(arranged(small_params, 0, 15, [1, 2], 3), unit_w=0.5, unit_l=unit_l,
                  switch_w=40.0)
    if message is None:
        box = dac(params).plan.ptap_box
        assert box[2] - box[0] <= 28.36 + 1e-9 < box[3] - box[1]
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
    ("dac_short_unit.toml", "trim_dac.unit_l"),
    ("dac_order_centroid.toml", "trim_dac.order"),
    ("dac_order_split.toml", "trim_dac.order"),
    ("dac_order_columns.toml", "trim_dac.order"),
    ("dac_order_strip.toml", "trim_dac.order"),
    ("dac_latchup.toml", "trim_dac.switch_w"),
    ("dac_bits_unweighted.toml", "trim_dac.bits"),
    ("dac_narrow_switch.toml", "trim_dac.switch_w"),
    ("dac_input_no_cascode.toml", "trim_dac.cascode_w"),
    ("dac_cascode_no_input.toml", "trim_dac.cascode_w"),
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
# Drain tracks
# -----------------------------------------------------------------------------

def tracks_from_the_top(block):
    """(y, net, rows served) of every drain track, from the top."""
    found = {}
    for (row, net), y in block.plan.drain_tracks.items():
        found.setdefault((y, net), []).append(row)
    return sorted(((y, net, sorted(rows)) for (y, net), rows in found.items()), reverse=True)


def test_block_drain_tracks_on_the_row_boundaries(dac_params):
    block = dac(dac_params)
    plan = block.plan
    middle = 0.31 + 0.25
    tracks = tracks_from_the_top(block)
    assert [net for _, net, _ in tracks] == ["PI", "Q"] * 6
    assert [rows for _, _, rows in tracks] == [[0]] + [[row, row + 1] for row in range(10)] + [[10]]

    # each inner track on the lower edge of the row above it, the outer two
    # where the top row's Q track and the lowest row's PI track were
    assert [y for y, _, _ in tracks[1:-1]] == pytest.approx(plan.row_y[:-1], abs=1e-9)
    assert tracks[0][0] == pytest.approx(plan.row_y[0] + middle + 0.8)
    assert tracks[-1][0] == pytest.approx(plan.row_y[-1] + middle)
    closest = min(abs(a - b) for a, net_a, _ in tracks for b, net_b, _ in tracks
                  if net_a == "PI" and net_b == "Q")
    assert closest == pytest.approx(1.36)


# The stubs of the two nets of a row leave in opposite directions. A stub
# that ends 0.2 um past its track must clear the via pad at the middle of the
# next row by 0.14 um (m2.2), whatever net that via is on.
@pytest.mark.parametrize("inputs, base, bits, rows_count", [
    (135, 120, BITS, 11), (135, 120, BITS, 10), (135, 100, BITS, 7), (4, 3, [1, 2], 1),
])
def test_drain_tracks_alternate(dac_params, inputs, base, bits, rows_count):
    block = dac(arranged(dac_params, inputs, base, bits, rows_count))
    plan = block.plan
    nets = [net for _, net, _ in tracks_from_the_top(block)]
    assert nets == (["PI", "Q"] * rows_count)[:rows_count + 1]

    middles = [y + 0.56 for y in [plan.switch_y] + plan.row_y] + [-1.0]
    for row in range(rows_count):
        above, below = plan.drain_tracks[(row, "PI")], plan.drain_tracks[(row, "Q")]
        if row % 2:
            above, below = below, above
        assert middles[row + 1] < above <= middles[row] - 0.2 - 0.14 - 0.2 + 1e-9
        assert middles[row + 2] + 0.2 + 0.14 + 0.2 - 1e-9 <= below <= middles[row + 1]


def test_drain_tracks_of_an_output_alone(small_params):
    block = dac(small_params)
    plan = block.plan
    assert plan.drain_tracks == pytest.approx(
        {(row, "Q"): y + 0.31 + 0.5 for row, y in enumerate(plan.row_y)})


# -----------------------------------------------------------------------------
# Drawn layout
# -----------------------------------------------------------------------------

# cell name, set and change; the short set is the block's at the shortest unit
BUILDS = {
    "trim_dac":          (BLOCK_SET, {}),
    "trim_dac_small":    (CASES / "dac_small.toml", {}),
    "trim_dac_short":    (BLOCK_SET, {"unit_l": trim_dac.MIN_L}),
    "trim_dac_buffered": (CASES / "dac_buffered.toml", {}),
    "trim_dac_diode":    (BLOCK_SET, {"buffered": False}),
}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Each cell of BUILDS drawn once: (block, GDS path, SPICE path)."""
    found = {}

    def build(name):
        if name not in found:
            path, change = BUILDS[name]
            block = dac(dict(load(path, "trim_dac", trim_dac.SCHEMA), **change))
            gds, spice = block.build(tmp_path_factory.mktemp(name), name)
            found[name] = (block, Path(gds), Path(spice))
        return found[name]

    return build


def command(module, *arguments):
    return subprocess.run([sys.executable, "-m", module, *[str(item) for item in arguments]],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.mark.magic
@pytest.mark.parametrize("name", sorted(BUILDS))
def test_built_layout(built, name):
    block, gds, spice = built(name)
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
    cascode_gates = 2 * block.params["cascode_fingers"] if block.has_input else 0
    assert len(found) == len(slots) + 4 * len(block.bits) + cascode_gates

    # every pfet gate inside an n-well, every nfet gate outside
    assert (gates - region(kit.NWELL)).count() == len(block.bits)
    assert f".subckt {name} " in spice.read_text()


# One metal 3 shape a drain track, each apart from the others, with the via
# pads of the stubs on it
@pytest.mark.magic
@pytest.mark.parametrize("name, count", [("trim_dac", 12), ("trim_dac_small", 3)])
def test_drain_tracks_drawn(built, name, count):
    block, gds, _ = built(name)
    plan = block.plan
    _, region = drawn(gds)
    found = []
    for polygon in region(kit.MET3).each():
        box = polygon.bbox()
        if plan.row_y[-1] + kit.PFET_5V_BOTTOM < box.center().y / 1000 < plan.switch_y:
            found.append(round(box.center().y / 1000, 3))
    assert len(found) == count
    assert sorted(found) == pytest.approx(sorted(set(plan.drain_tracks.values())), abs=1e-6)


@pytest.mark.magic
@pytest.mark.parametrize("name", sorted(BUILDS))
def test_pins_on_metal2(built, name):
    block, gds, _ = built(name)
    layout = db.Layout()
    layout.read(str(gds))
    labels = layout.layer(*kit.LABEL[kit.MET2])
    names = [shape.text.string for shape in layout.top_cell().shapes(labels).each()
             if shape.is_text()]
    assert sorted(names) == sorted(block.ports)


@pytest.mark.magic
@pytest.mark.parametrize("name, rings", [
    ("trim_dac", "1 p+ tap ring, 3 n+ tap rings"),
    ("trim_dac_small", "1 p+ tap ring, 1 n+ tap ring"),
    ("trim_dac_short", "1 p+ tap ring, 3 n+ tap rings"),
    ("trim_dac_buffered", "1 p+ tap ring, 3 n+ tap rings"),
])
def test_built_rings_pass(built, name, rings):
    _, gds, _ = built(name)
    done = command("ensemble_loops.flow.ring_check", gds)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.splitlines()[-1].endswith(rings), done.stdout


@pytest.mark.magic
@pytest.mark.parametrize("name, summary", [
    ("trim_dac", "7 groups, 286 units, 22 dummies"),
    ("trim_dac_small", "5 groups, 54 units, 6 dummies"),
    ("trim_dac_short", "7 groups, 286 units, 22 dummies"),
    ("trim_dac_buffered", "7 groups, 286 units, 22 dummies"),
])
def test_built_centroids_pass(built, name, summary):
    _, gds, _ = built(name)
    done = command("ensemble_loops.flow.centroid_check", gds, "--net", "G", "--net", "Q")
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout == f"centroid_check: {name}: {summary}\n"


# The fingers of the input cascode take CP on their gates, the input leg's
# drain on one side and G, or M when buffered, on the other. M reaches no
# other device.
@pytest.mark.magic
@pytest.mark.parametrize("name, drain", [("trim_dac_diode", "G"), ("trim_dac_buffered", "M")])
def test_input_cascode_drawn(built, name, drain):
    block, gds, _ = built(name)
    layout = db.Layout()
    layout.read(str(gds))
    transistors, _ = extract(*flattened(layout, layout.top_cell()))
    x1, y1, x2, y2 = block.plan.cascode_boxes[0]
    fingers = [item for item in transistors if x1 < item.x < x2 and y1 < item.y < y2]
    assert len(fingers) == block.params["cascode_fingers"]
    assert {item.gate.label for item in fingers} == {"CP"}
    ends = {net for item in fingers for net in (item.source, item.drain)}
    assert sorted(net.label for net in ends) == ["", drain]

    # the other end is the drain of every input unit
    inputs = {(round(x, 3), round(y, 3)) for symbol, x, y in block.slots()
              if symbol == trim_dac.INPUT}
    unit_drains = {net for item in transistors if (round(item.x, 3), round(item.y, 3)) in inputs
                   for net in (item.source, item.drain) if net.label != "VDD"}
    assert unit_drains == {net for net in ends if not net.label}
    on_m = [item for item in transistors if "M" in (item.source.label, item.drain.label)]
    assert on_m == (fingers if drain == "M" else [])


def test_size_from_the_rules(dac_params, monkeypatch):
    from ensemble_loops.flow import device
    monkeypatch.setattr(device, "generate", lambda *args, **kwargs: pytest.fail("drew a device"))
    ring, ptap = OUTERS["nwell"], 1.135     # p+ ring to its implant edge, inside the array's HVI

    # two devices of 14 units, eleven column lines, then the two cascode rings
    device_w = 14 * 8.0 + 15 * 0.29 + 2 * 0.185
    cascode_w = 4 * 2.0 + 5 * 0.29 + 2 * 0.185 + 0.5
    width = (ring + 2 * device_w + 0.3 + ring + 1.0 + 10 * 0.8 + 0.4
             + 2 * (2.0 + 2 * ring + cascode_w) + 0.5)

    # eleven rows 2.025 um apart under the switch row, the nfet ring 0.5 um
    # above the n-well, and six band tracks under the lowest row
    nwell_top = 0.35 + 11 * 2.025 + 1.315 + 0.1
    top = nwell_top + ring + 0.5 + ptap + 2.645 + 0.1 + ptap + 0.3
    band = 0.35 + 0.31 + 0.25 - 0.4 - 0.3 - 5 * 0.8 - 0.2
    assert dac(dac_params).size() == pytest.approx((width, top - band), abs=1e-6)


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
    swapped_ends = text.replace("XMPB1 Q G VDD VDD", "XMPB1 VDD G Q VDD")
    assert swapped_ends != text
    assert widths_by_terminals(swapped_ends) == widths_by_terminals(text)
    assert widths_by_terminals(text.replace("GS0", "gs0")) == widths_by_terminals(text)


# The sign-off's LVS leaves out a device whose terminals share one net, so the
# dummies are compared here. Magic writes internal nets in lower case.
@pytest.mark.after_signoff
def test_extracted_devices_match_the_written_netlist():
    assert EXTRACTED.exists(), f"{EXTRACTED} missing: run signoff first"
    extracted = widths_by_terminals(EXTRACTED.read_text())
    assert extracted, f"{EXTRACTED} holds no device"
    assert extracted == widths_by_terminals(WRITTEN.read_text())
