# -----------------------------------------------------------------------------
# test_sizing.py   Loop device sweeps and quad size pick
# -----------------------------------------------------------------------------

import itertools
import math
from dataclasses import dataclass

import numpy as np
import pytest

from ensemble_loops.flow import kit
from ensemble_loops.flow.spice_run import SizingError, read_table, run_ngspice
from ensemble_loops.muldiv.design import LOOP, block_design, meets_targets, pick_size, quad_params
from ensemble_loops.muldiv.sizing.corners import CORNERS, Corner
from ensemble_loops.muldiv.sizing.sweep import (I_LOW, POINTS, REFERENCE, Device, figures,
                                                quad_device, sweep, sweep_deck)

TT = next(corner for corner in CORNERS if corner.name == "tt")

# plan figures for the reference device at tt
PLAN_VGS_LOW  = 0.499     # V
PLAN_VGS_HIGH = 0.681     # V
PLAN_SLOPE    = 0.057     # V, two-point

VGS_BAND   = 0.040        # V
SLOPE_BAND = 0.15         # relative


def exponential_curve(slope=0.05, vgs_low=0.5, stop=1.2):
    vgs = np.arange(0.0, stop + 1e-9, 0.002)
    return vgs, I_LOW * np.exp((vgs - vgs_low) / slope)


def write_table(path, rows, names=("v-sweep", "i(vdrain1)")):
    lines = ["  ".join(names)] + ["  ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# -----------------------------------------------------------------------------
# Quad size pick
# -----------------------------------------------------------------------------

def test_pick_gives_200_by_2():
    assert pick_size() == (200.0, 2.0)


def test_ratio_limit():
    assert meets_targets(400, 4)            # W/L = 100 exactly
    assert not meets_targets(399.9, 4)      # W/L = 99.975, W L well above 400


def test_area_limit():
    assert meets_targets(400, 1)            # W L = 400 exactly
    assert not meets_targets(399.9, 1)      # W L = 399.9, W/L well above 100


def test_pick_just_past_each_limit():
    assert pick_size((2.0,), ratio=100, area=400) == (200.0, 2.0)
    assert pick_size((2.0,), ratio=100.1, area=400) == (210.0, 2.0)
    assert pick_size((2.0,), ratio=100, area=400.1) == (210.0, 2.0)


def test_pick_width_has_no_binary_rounding():
    assert pick_size((0.7,), ratio=100, area=1) == (70.0, 0.7)


def test_pick_same_in_every_order():
    for lengths in itertools.permutations((1.0, 2.0, 4.0)):
        assert pick_size(lengths) == (200.0, 2.0)


def test_pick_least_area_in_both_orders():
    # L = 2 needs 400 um2, L = 3 needs 900 um2
    assert pick_size((2.0, 3.0)) == (200.0, 2.0)
    assert pick_size((3.0, 2.0)) == (200.0, 2.0)

    # L = 1.5 needs W = 270 um on the grid, so 405 um2 against 400 um2 at L = 2
    assert pick_size((1.5, 2.0)) == (200.0, 2.0)
    assert pick_size((2.0, 1.5)) == (200.0, 2.0)


def test_pick_tie_goes_to_longer_length_in_both_orders():
    # 400 um2 at L = 1 (W = 400) and at L = 2 (W = 200)
    assert pick_size((1.0, 2.0)) == (200.0, 2.0)
    assert pick_size((2.0, 1.0)) == (200.0, 2.0)


@pytest.mark.parametrize("lengths", [(), (0.4, 2.0), (2.0, 20.5)])
def test_pick_rejects_bad_lengths(lengths):
    with pytest.raises(ValueError):
        pick_size(lengths)


# -----------------------------------------------------------------------------
# Figures from a curve
# -----------------------------------------------------------------------------

def test_figures_of_an_exponential():
    vgs, current = exponential_curve(slope=0.05, vgs_low=0.5)
    found = figures(vgs, current)
    assert found.vgs_low == pytest.approx(0.5, abs=1e-9)
    assert found.vgs_high == pytest.approx(0.5 + 0.05 * math.log(25), abs=1e-9)
    assert found.slope_two_point == pytest.approx(0.05, rel=1e-9)
    assert found.slope_local == pytest.approx(0.05, rel=1e-9)


def test_figures_accept_a_flat_leakage_floor():
    vgs, current = exponential_curve()
    current = np.maximum(current, 1e-12)
    assert figures(vgs, current).slope_local == pytest.approx(0.05, rel=1e-9)


def test_figures_fail_below_500na():
    vgs, current = exponential_curve(stop=0.6)
    with pytest.raises(SizingError, match="never reaches 500 nA"):
        figures(vgs, current)


def test_figures_fail_below_20na():
    vgs, current = exponential_curve(stop=0.45)
    with pytest.raises(SizingError, match="never reaches 20 nA"):
        figures(vgs, current)


def test_figures_fail_when_sweep_starts_above_20na():
    vgs, current = exponential_curve(vgs_low=-0.1)
    with pytest.raises(SizingError, match="not bracketed"):
        figures(vgs, current)


def test_figures_fail_on_nan():
    vgs, current = exponential_curve()
    current[250] = np.nan
    with pytest.raises(SizingError, match="NaN"):
        figures(vgs, current)


def test_figures_fail_on_a_dip():
    vgs, current = exponential_curve()
    index = int(np.argmax(current >= 100e-9))
    current[index] = current[index - 2]
    with pytest.raises(SizingError, match="monotonically"):
        figures(vgs, current)


# -----------------------------------------------------------------------------
# Sweep file
# -----------------------------------------------------------------------------

def test_table_reads_back(tmp_path):
    rows = [[0.0, -1e-12], [0.002, -2e-12], [0.004, -3e-12]]
    table = read_table(write_table(tmp_path / "sweep.dat", rows),
                              ["v-sweep", "i(vdrain1)"], 3)
    assert table.shape == (3, 2)
    assert table[2, 1] == -3e-12


def test_table_missing(tmp_path):
    with pytest.raises(SizingError, match="missing"):
        read_table(tmp_path / "sweep.dat", ["v-sweep", "i(vdrain1)"], 3)


def test_table_empty(tmp_path):
    (tmp_path / "sweep.dat").write_text("")
    with pytest.raises(SizingError, match="empty"):
        read_table(tmp_path / "sweep.dat", ["v-sweep", "i(vdrain1)"], 3)


def test_table_not_a_number(tmp_path):
    path = write_table(tmp_path / "sweep.dat", [[0.0, -1e-12], [0.002, -2e-12]])
    path.write_text(path.read_text() + " 4.0e-03 -nan(ind)x\n")
    with pytest.raises(SizingError, match="not a number"):
        read_table(path, ["v-sweep", "i(vdrain1)"], 3)


def test_table_nan(tmp_path):
    path = write_table(tmp_path / "sweep.dat", [[0.0, -1e-12], [0.002, float("nan")]])
    with pytest.raises(SizingError, match="NaN"):
        read_table(path, ["v-sweep", "i(vdrain1)"], 2)


def test_table_too_few_columns(tmp_path):
    path = write_table(tmp_path / "sweep.dat", [[0.0, -1e-12], [0.002, -2e-12]])
    path.write_text(path.read_text() + " 4.0e-03\n")
    with pytest.raises(SizingError, match="1 columns, expected 2"):
        read_table(path, ["v-sweep", "i(vdrain1)"], 3)


def test_table_wrong_header(tmp_path):
    path = write_table(tmp_path / "sweep.dat", [[0.0, -1e-12]], names=("v-sweep", "i(vdrain2)"))
    with pytest.raises(SizingError, match="header"):
        read_table(path, ["v-sweep", "i(vdrain1)"], 1)


def test_table_short(tmp_path):
    path = write_table(tmp_path / "sweep.dat", [[0.0, -1e-12], [0.002, -2e-12]])
    with pytest.raises(SizingError, match="2 points, expected 601"):
        read_table(path, ["v-sweep", "i(vdrain1)"], POINTS)


# -----------------------------------------------------------------------------
# Deck and ngspice failures
# -----------------------------------------------------------------------------

def test_deck_runs_one_thread():
    deck = sweep_deck(TT, [REFERENCE])
    assert "set num_threads=1" in deck
    assert f".lib {kit.combined_models()} tt" in deck
    assert f"{kit.NFET_5V} L=2 W=50 nf=10" in deck


def test_deck_rejects_a_wide_finger():
    with pytest.raises(SizingError, match="finger width"):
        sweep_deck(TT, [Device("wide", 1010.0, 2.0, 10)])


def test_ngspice_missing_from_path(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SizingError, match="ngspice not found"):
        sweep(TT, [REFERENCE], tmp_path / "run")


def test_ngspice_name_unknown(tmp_path):
    with pytest.raises(SizingError, match="not on PATH"):
        run_ngspice("* empty\n.end\n", tmp_path, "out.dat", ngspice="ngspice-absent")


@pytest.mark.ngspice
def test_ngspice_error_with_exit_zero(tmp_path):
    # ngspice exits with 0 after an unknown vector in wrdata
    deck = ("* unknown vector\nr1 a 0 1k\nv1 a 0 1\n.control\nset num_threads=1\nop\n"
            "wrdata out.dat i(v2)\nquit\n.endc\n.end\n")
    with pytest.raises(SizingError, match="no such vector"):
        run_ngspice(deck, tmp_path, "out.dat")


@pytest.mark.ngspice
def test_ngspice_error_on_unknown_corner(tmp_path):
    with pytest.raises(SizingError, match="ngspice failed"):
        sweep(Corner("bogus", "xx", 27.0), [REFERENCE], tmp_path)


@pytest.mark.ngspice
def test_ngspice_time_out_raises(tmp_path):
    with pytest.raises(SizingError, match="timed out"):
        sweep(TT, [REFERENCE], tmp_path, timeout=0.05)


# -----------------------------------------------------------------------------
# Reference device at tt
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def tt_sweep(tmp_path_factory):
    quad = quad_device(pick_size())
    return sweep(TT, [REFERENCE, quad], tmp_path_factory.mktemp("tt"))


@pytest.mark.ngspice
def test_reference_matches_plan(tt_sweep):
    found = tt_sweep["reference"]
    assert found.vgs_low == pytest.approx(PLAN_VGS_LOW, abs=VGS_BAND)
    assert found.vgs_high == pytest.approx(PLAN_VGS_HIGH, abs=VGS_BAND)
    assert found.slope_two_point == pytest.approx(PLAN_SLOPE, rel=SLOPE_BAND)


@pytest.mark.ngspice
def test_quad_sits_below_reference(tt_sweep):
    # four times the W/L lowers V_GS by about n U_T ln 4
    reference, quad = tt_sweep["reference"], tt_sweep["quad"]
    shift = reference.vgs_low - quad.vgs_low
    assert shift == pytest.approx(reference.slope_local * math.log(4), rel=SLOPE_BAND)


HAND_DECK = """\
* two gate voltages, one operating point
.lib {models} tt
.temp 27
vgate1 gate1 0 {vgs1}
vgate2 gate2 0 {vgs2}
vdrain1 drain1 0 1
vdrain2 drain2 0 1
XM1 drain1 gate1 0 0 {model} L=2 W=50 nf=10
XM2 drain2 gate2 0 0 {model} L=2 W=50 nf=10
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
op
wrdata op.dat i(vdrain1) i(vdrain2)
quit
.endc
.end
"""


@pytest.mark.ngspice
def test_local_slope_against_hand_calculation(tt_sweep, tmp_path):
    vgs1, vgs2 = 0.49, 0.51
    deck = HAND_DECK.format(models=kit.combined_models(), model=kit.NFET_5V,
                            vgs1=vgs1, vgs2=vgs2)
    output = run_ngspice(deck, tmp_path, "op.dat")

    lines = output.read_text().split("\n")
    header = lines[0].split()
    values = [float(field) for field in lines[1].split()]
    assert len(values) == len(header) == 3
    current1 = -values[header.index("i(vdrain1)")]
    current2 = -values[header.index("i(vdrain2)")]
    assert current1 < I_LOW < current2

    # n U_T = delta V_GS / ln(I2 / I1)
    by_hand = (vgs2 - vgs1) / math.log(current2 / current1)
    assert tt_sweep["reference"].slope_local == pytest.approx(by_hand, rel=SLOPE_BAND)


# -----------------------------------------------------------------------------
# Parameter set
# -----------------------------------------------------------------------------

def test_quad_parameter_set_follows_the_sizing():
    from pathlib import Path
    from ensemble_loops.primitives.translinear_quad import TranslinearQuad
    path = Path(__file__).resolve().parent.parent / "params" / "translinear_quad.toml"
    params = TranslinearQuad.from_file(path).params
    design = block_design()
    assert params == quad_params(design)
    quad = TranslinearQuad(params)
    for name, geometry in zip(LOOP, design.loop()):
        assert quad.total_w(name) == pytest.approx(geometry.w)


def test_loop_keeps_the_product_of_widths():
    a, b, c, out = (geometry.w for geometry in block_design().loop())
    assert a * b == pytest.approx(c * out)


# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------

def box(name, width, height, well="nwell", pins=0):
    from ensemble_loops.muldiv.sizing.floorplan import Cell
    return Cell(name, width, height, well, pins=pins)


def origins(plan):
    return {placed.cell.name: (placed.x, placed.y) for placed in plan.placed}


def test_row_of_two_stacks_is_the_hand_sum():
    from ensemble_loops.muldiv.sizing.floorplan import place
    plan = place([[[box("a", 10.0, 4.0)], [box("b", 6.0, 4.0)]]])
    # 10 um, the 2 um of nwell.8, 6 um
    assert (plan.width, plan.height) == pytest.approx((18.0, 4.0))
    assert plan.area == pytest.approx(72.0)
    assert origins(plan) == {"a": (0.0, 0.0), "b": (12.0, 0.0)}


@pytest.mark.parametrize("order", [("tall", "low"), ("low", "tall")])
def test_unequal_heights_in_both_orders(order):
    from ensemble_loops.muldiv.sizing.floorplan import place
    cells = {"tall": box("tall", 10.0, 7.0), "low": box("low", 6.0, 3.0)}
    plan = place([[[cells[name]] for name in order]])
    assert (plan.width, plan.height) == pytest.approx((18.0, 7.0))


def test_stack_is_the_hand_sum():
    from ensemble_loops.muldiv.sizing.floorplan import place
    plan = place([[[box("a", 10.0, 4.0), box("b", 6.0, 3.0, "ptap")]]])
    # 4 um, the 0.7 um of hvi.2a, 3 um
    assert (plan.width, plan.height) == pytest.approx((10.0, 7.7))
    assert origins(plan) == {"a": (0.0, 0.0), "b": (0.0, 4.7)}


@pytest.mark.parametrize("order, levels", [(("wide", "narrow"), {"wide": 0.0, "narrow": 2.7}),
                                           (("narrow", "wide"), {"narrow": 0.0, "wide": 6.7})])
def test_stack_of_unequal_cells_in_both_orders(order, levels):
    from ensemble_loops.muldiv.sizing.floorplan import place
    cells = {"wide": box("wide", 20.0, 2.0, "ptap"), "narrow": box("narrow", 5.0, 6.0, "ptap")}
    plan = place([[[cells[name] for name in order]]])
    assert (plan.width, plan.height) == pytest.approx((20.0, 8.7))
    assert {name: y for name, (_, y) in origins(plan).items()} == pytest.approx(levels)


@pytest.mark.parametrize("stack_first", [True, False])
def test_row_with_a_stack_by_hand(stack_first):
    from ensemble_loops.muldiv.sizing.floorplan import place
    stack = [box("a", 10.0, 4.0), box("b", 6.0, 3.0, "ptap")]
    single = [box("c", 8.0, 9.0, "deep_nwell")]
    plan = place([[stack, single] if stack_first else [single, stack]])
    # the deep n-well keeps 4.1 um from the n-well in the stack, which sets the spacing
    assert (plan.width, plan.height) == pytest.approx((22.1, 9.0))
    found = origins(plan)
    if stack_first:
        assert found["c"] == pytest.approx((14.1, 0.0))
    else:
        assert found["a"] == pytest.approx((12.1, 0.0)) and found["b"] == pytest.approx((12.1, 4.7))


@pytest.mark.parametrize("low, level", [(4.1, 9.5), (4.105, 9.505), (1.0, 9.5)])
def test_stack_keeps_the_spacing_of_every_cell_below(low, level):
    from ensemble_loops.muldiv.sizing.floorplan import place
    plan = place([[[box("first", 10.0, 4.0, "deep_nwell"), box("low", 10.0, low, "ptap"),
                    box("second", 10.0, 4.0, "deep_nwell")]]])
    # the two deep n-wells stay 5.5 um apart across a low p+ tap cell
    assert origins(plan)["second"][1] == pytest.approx(level)


@pytest.mark.parametrize("narrow, x", [(4.1, 15.5), (4.105, 15.505), (1.0, 15.5)])
def test_row_keeps_the_spacing_of_every_stack_before(narrow, x):
    from ensemble_loops.muldiv.sizing.floorplan import place
    plan = place([[[box("first", 10.0, 4.0, "deep_nwell")], [box("narrow", narrow, 4.0, "ptap")],
                   [box("second", 10.0, 4.0, "deep_nwell")]]])
    assert origins(plan)["second"][0] == pytest.approx(x)


def test_rows_keep_the_spacing_of_every_row_below():
    from ensemble_loops.muldiv.sizing.floorplan import place
    plan = place([[[box("first", 10.0, 4.0, "deep_nwell")]], [[box("low", 10.0, 1.0, "ptap")]],
                  [[box("second", 10.0, 4.0, "deep_nwell")]]])
    assert origins(plan)["second"][1] == pytest.approx(9.5)
    # the gap above the low row reads what the rows below it need
    assert [gap.width for gap in plan.gaps] == pytest.approx([0.7, 3.8])
    assert [gap.wells for gap in plan.gaps] == pytest.approx([0.7, 0.7])


@pytest.mark.parametrize("upper, spacing", [("mim", 1.2), ("deep_nwell", 4.1), ("poly", 0.7)])
def test_row_gap_counts_every_well_of_both_rows(upper, spacing):
    from ensemble_loops.muldiv.sizing.floorplan import place
    plan = place([[[box("a", 10.0, 4.0)], [box("t", 6.0, 4.0, "ptap")]],
                  [[box("u", 10.0, 3.0, upper)]]])
    assert plan.rows[1].y == pytest.approx(4.0 + spacing)
    assert plan.height == pytest.approx(7.0 + spacing)


@pytest.mark.parametrize("first, second, spacing", [
    ("deep_nwell", "deep_nwell", 5.5),     # 6.3 um less 0.4 um inside each outline
    ("deep_nwell", "nwell", 4.1),          # 4.5 um less 0.4 um
    ("nwell", "deep_nwell", 4.1),
    ("nwell", "nwell", 2.0),
    ("mim", "deep_nwell", 1.2),
    ("ptap", "mim", 1.2),
    ("ptap", "poly", 0.7),
    ("deep_nwell", "ptap", 0.7),
])
def test_spacing_of_outer_wells(first, second, spacing):
    from ensemble_loops.muldiv.sizing.floorplan import gap
    assert gap(first, second) == pytest.approx(spacing, abs=1e-9)


@pytest.mark.parametrize("width, pins, room", [(11.2, 14, 1.6), (11.195, 14, 2.4),
                                               (5.6, 14, 2.4), (5.595, 14, 3.2), (3.0, 0, 0.0)])
def test_pin_room_just_past(width, pins, room):
    from ensemble_loops.muldiv.sizing.floorplan import pin_room
    # one line of vias at 0.8 um pitch while the pins fit along the cell, and a pitch to spare
    assert pin_room(box("p", width, 4.0, pins=pins)) == pytest.approx(room)


@pytest.mark.parametrize("upper, mirrored, spacing", [
    (("q", "ptap", 0), False, 1.6),         # pin room over hvi.2a
    (("q", "ptap", 2), True, 3.2),          # both rows' pins face the gap
    (("q", "ptap", 2), False, 1.6),         # the upper cell's pins face away
    (("q", "deep_nwell", 0), False, 4.1),   # nwell.7 covers the pin room
])
def test_pins_facing_a_gap(upper, mirrored, spacing):
    from ensemble_loops.muldiv.sizing.floorplan import place
    name, well, pins = upper
    upper = (box(name, 20.0, 2.0, well, pins), mirrored)
    plan = place([[[box("p", 20.0, 4.0, pins=3)]], [[upper]]])
    assert plan.rows[1].y == pytest.approx(4.0 + spacing)


@pytest.mark.parametrize("mirrored, bottom, top", [(False, 0.0, 1.6), (True, 1.6, 0.0)])
def test_pins_at_the_edge_add_to_the_outline(mirrored, bottom, top):
    from ensemble_loops.muldiv.sizing.floorplan import place
    plan = place([[[(box("p", 20.0, 4.0, pins=3), mirrored)]]])
    assert (plan.bottom, plan.top) == pytest.approx((bottom, top))
    assert plan.rows[0].y == pytest.approx(bottom)
    assert plan.height == pytest.approx(5.6)


def test_pins_inside_a_stack():
    from ensemble_loops.muldiv.sizing.floorplan import place
    plan = place([[[box("p", 20.0, 4.0, pins=3), box("q", 20.0, 2.0, "ptap")]]])
    assert origins(plan)["q"][1] == pytest.approx(5.6)
    assert (plan.bottom, plan.top) == (0.0, 0.0)


@pytest.mark.parametrize("change", [{"width": -1.0}, {"height": 0.0}, {"width": float("nan")},
                                    {"height": "4"}, {"well": "pwell"}, {"pins": -1},
                                    {"pins": 1.5}, {"pins": True}])
def test_bad_cell_fails(change):
    from ensemble_loops.muldiv.sizing.floorplan import Cell
    values = {"name": "a", "width": 10.0, "height": 4.0, "well": "nwell", **change}
    with pytest.raises(SizingError):
        Cell(**values)


def test_unknown_well_in_a_gap_fails():
    from ensemble_loops.muldiv.sizing.floorplan import gap
    with pytest.raises(SizingError, match="pwell"):
        gap("nwell", "pwell")


def test_unknown_side_fails():
    from ensemble_loops.muldiv.sizing.floorplan import facing
    with pytest.raises(SizingError, match="left"):
        facing(box("p", 20.0, 4.0, pins=3), False, "left")


@pytest.mark.parametrize("rows", [[], "a", [[]], [[[]]], [[[box("a", 1.0, 1.0)]], []],
                                  [[[("a", True)]]], [[[(box("a", 1.0, 1.0), 1)]]]])
def test_empty_or_garbled_floorplan_fails(rows):
    from ensemble_loops.muldiv.sizing.floorplan import place
    with pytest.raises(SizingError):
        place(rows)


@pytest.mark.parametrize("rows", [[[[box("a", 1.0, 1.0)]], [[box("a", 1.0, 1.0)]]],
                                  [[[box("a", 1.0, 1.0), box("a", 1.0, 1.0)]]]])
def test_cell_placed_twice_fails(rows):
    from ensemble_loops.muldiv.sizing.floorplan import place
    with pytest.raises(SizingError, match="more than once"):
        place(rows)


# -----------------------------------------------------------------------------
# Search of the floorplan
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("side, height", [(9.65, 9.7), (9.655, 14.4)])
def test_arrange_just_past_the_width(side, height):
    from ensemble_loops.muldiv.sizing.packing import arrange
    cells = [(box("wide", 20.0, 5.0),), (box("a", side, 4.0, "ptap"),),
             (box("b", side, 4.0, "ptap"),)]
    # a and b side by side above the wide cell while they fit in its 20 um
    for order in itertools.permutations(cells):
        plan = arrange(tuple(order))
        assert (plan.width, plan.height) == pytest.approx((20.0, height))


@pytest.mark.parametrize("reverse", [False, True])
def test_arrange_takes_the_shape_that_fits(reverse):
    from ensemble_loops.muldiv.sizing.floorplan import Cell
    from ensemble_loops.muldiv.sizing.packing import arrange
    shapes = (Cell("c", 9.3, 8.0, "ptap", shape="tall"), Cell("c", 18.0, 4.5, "ptap", shape="flat"))
    cells = ((box("wide", 20.0, 3.0),), (box("d", 10.0, 8.0, "ptap"),),
             shapes[::-1] if reverse else shapes)
    plan = arrange(cells)
    # d and the tall shape side by side: 10 + 0.7 + 9.3 um
    assert plan.height == pytest.approx(3.0 + 0.7 + 8.0)
    assert next(cell.shape for cell in plan.cells if cell.name == "c") == "tall"


def test_arrange_turns_the_pins_to_a_gap():
    from ensemble_loops.muldiv.sizing.packing import arrange
    plan = arrange(((box("p", 20.0, 3.0, pins=2),), (box("x", 20.0, 2.0, "ptap"),)))
    # 3 um, the 1.6 um of pin room, 2 um, and no room at either edge
    assert plan.height == pytest.approx(6.6)
    assert (plan.bottom, plan.top) == (0.0, 0.0)


def arrangements(names):
    """Every sequence of rows of stacks of up to three cells, as lists of names."""
    for order in itertools.permutations(names):
        for stack_cuts in itertools.product((False, True), repeat=len(order) - 1):
            stacks, current = [], [order[0]]
            for name, cut in zip(order[1:], stack_cuts):
                if cut:
                    stacks.append(current)
                    current = []
                current.append(name)
            stacks.append(current)
            if any(len(stack) > 3 for stack in stacks):
                continue
            for row_cuts in itertools.product((False, True), repeat=len(stacks) - 1):
                rows, current = [], [stacks[0]]
                for stack, cut in zip(stacks[1:], row_cuts):
                    if cut:
                        rows.append(current)
                        current = []
                    current.append(stack)
                rows.append(current)
                yield rows


def test_arrange_finds_the_least_of_every_arrangement():
    from ensemble_loops.muldiv.sizing.floorplan import Cell, place
    from ensemble_loops.muldiv.sizing.packing import arrange
    choices = ((box("wide", 20.0, 3.0, pins=2),),
               (Cell("a", 9.0, 5.0, "deep_nwell"), Cell("a", 6.0, 7.5, "deep_nwell")),
               (box("b", 8.0, 4.0, "ptap"),), (box("c", 10.0, 2.0, "mim"),))
    variants = {shapes[0].name: [(cell, mirrored) for cell in shapes
                                 for mirrored in ((False, True) if cell.pins else (False,))]
                for shapes in choices}
    least = math.inf
    for rows in arrangements(list(variants)):
        for picked in itertools.product(*variants.values()):
            chosen = dict(zip(variants, picked))
            plan = place([[[chosen[name] for name in stack] for stack in row] for row in rows])
            if plan.width <= 20.0 + 1e-9:
                least = min(least, plan.area)
    assert arrange(choices).area == pytest.approx(least)


@pytest.mark.parametrize("choices", [
    (), [(box("a", 1.0, 1.0),)], ((),), ((box("a", 1.0, 1.0), "b"),),
    ((box("a", 1.0, 1.0), box("b", 2.0, 1.0)),),
    ((box("a", 1.0, 1.0),), (box("a", 2.0, 1.0),)),
])
def test_arrange_bad_input_fails(choices):
    from ensemble_loops.muldiv.sizing.packing import arrange
    with pytest.raises(SizingError):
        arrange(choices)


# -----------------------------------------------------------------------------
# Cells of the block and its outline
# -----------------------------------------------------------------------------

def test_every_element_of_the_schematic_in_one_cell():
    from ensemble_loops.muldiv.sizing import area
    design = block_design()
    cells = area.block_cells(design)
    held = [name for shapes in cells for name in shapes[0].members]
    assert sorted(held) == sorted(area.elements(design))
    # every shape of a cell holds the same elements
    assert all(shape.members == shapes[0].members for shapes in cells for shape in shapes)


@pytest.mark.parametrize("group, change", [
    ("SUBSTRATE", lambda names: names[1:]),              # MNA in no cell
    ("SUBSTRATE", lambda names: names + ("MFA",)),       # MFA in two cells
    ("SHARED_WELL", lambda names: names + ("MNX",)),     # not in the schematic
])
def test_element_left_out_or_held_twice_fails(monkeypatch, group, change):
    from ensemble_loops.muldiv.sizing import area
    monkeypatch.setattr(area, group, change(getattr(area, group)))
    with pytest.raises(SizingError):
        area.block_cells(block_design())


def test_follower_clear_box_by_hand():
    from ensemble_loops.muldiv.sizing import area
    parts = area.parts_of(area.elements(block_design()))
    # thirty 10 um fingers of 1 um: 30 + 31 x 0.29 + 2 x 0.185 um wide, 10 + 0.185 + 0.46 um
    # high, and the quad's 0.5 um and 0.3 um of room for the gate via
    assert parts["MFA"].clear_box() == pytest.approx((39.86, 10.945))
    # twenty units of the sink are one device of twenty fingers
    assert parts["MNA"].fingers == 20


def test_deep_wells_by_hand():
    from ensemble_loops.muldiv.sizing import area
    from ensemble_loops.muldiv.sizing.shapes import deep_wells
    from ensemble_loops.primitives import guard_ring
    parts = area.parts_of(area.elements(block_design()))
    outer = 2 * guard_ring.OUTER
    one_row, two_rows = deep_wells([parts["MFA"], parts["MNK"]], shared=True)
    # 39.86 um and 5.74 um holes one strip apart, the ring around them
    assert (one_row.width, one_row.height) == pytest.approx(
        (39.86 + guard_ring.STRIP + 5.74 + outer, 10.945 + outer))
    assert (two_rows.width, two_rows.height) == pytest.approx(
        (39.86 + outer, 2 * 10.945 + guard_ring.STRIP + outer))
    # a ring each, 5.5 um apart
    apart = deep_wells([parts["MFA"], parts["MNK"]], shared=False)
    assert (apart[0].width, apart[0].height) == pytest.approx(
        (39.86 + 5.74 + 2 * outer + 5.5, 10.945 + outer))
    assert (apart[1].width, apart[1].height) == pytest.approx(
        (39.86 + outer, 2 * (10.945 + outer) + 5.5))


def test_holes_in_two_rows_by_hand():
    from ensemble_loops.muldiv.sizing import area
    from ensemble_loops.muldiv.sizing.shapes import hole_rows
    from ensemble_loops.primitives import guard_ring
    parts = area.parts_of(area.elements(block_design()))
    # the 39.86 um hole over the 5.74 um one, a strip between them
    size = hole_rows([parts["MNK"], parts["MFA"]], 2)
    assert size == pytest.approx((39.86 + 2 * guard_ring.OUTER,
                                  2 * 10.945 + guard_ring.STRIP + 2 * guard_ring.OUTER))


def test_hole_rows_left_empty_fail():
    from ensemble_loops.muldiv.sizing import area
    from ensemble_loops.muldiv.sizing.shapes import hole_rows
    parts = area.parts_of(area.elements(block_design()))
    with pytest.raises(SizingError, match="no 2 rows"):
        hole_rows([parts["MFA"]], 2)


def test_hole_beyond_the_latch_up_reach_fails():
    from ensemble_loops.muldiv.sizing.shapes import Part, hole_rows
    big = Part("big", kit.NFET_5V, 30.0, 30.0, 1, frozenset(), "VSS")
    with pytest.raises(SizingError, match="LU.2.1"):
        hole_rows([big], 1)


@dataclass(frozen=True)
class Square:
    """A device given by its clear box alone."""
    name: str
    side: float
    nets: frozenset = frozenset()

    def clear_box(self):
        return self.side, self.side


def test_grid_by_hand_in_every_order():
    from ensemble_loops.muldiv.sizing.shapes import grid
    # the widest first, then each into the shorter row: 10 um alone, 6 and 4 um at 1 um
    for order in itertools.permutations([(10.0, 2.0), (6.0, 3.0), (4.0, 1.0)]):
        assert grid(order, 1.0, 2) == pytest.approx((11.0, 6.0))
    assert grid([(10.0, 2.0)], 1.0, 2) is None


def test_ring_shapes_in_every_order():
    from ensemble_loops.muldiv.sizing.shapes import Part, ring_cells
    from ensemble_loops.primitives.guard_ring import OUTERS
    parts = [Part(name, kit.NFET_5V, 4.0, 4.0, fingers, frozenset(), "VSS")
             for name, fingers in (("a", 4), ("b", 2), ("c", 2))]
    # clear boxes 18.32 um and twice 9.74 um wide, each 4.945 um high
    boxes = [(38.4, 4.945), (19.78, 10.19), (18.32, 15.435)]
    outer = 2 * OUTERS["ptap"]
    for order in itertools.permutations(parts):
        shapes = ring_cells("ring", order, "ptap")
        assert [size for cell in shapes for size in (cell.width, cell.height)] == pytest.approx(
            [size + outer for shape in boxes for size in shape])
        assert [cell.shape for cell in shapes] == ["1 row", "2 rows", "3 rows"]


@pytest.mark.parametrize("side, shapes", [(14.03, 4), (14.035, 2)])
def test_ring_shape_just_past_the_reach(side, shapes):
    from ensemble_loops.muldiv.sizing.shapes import ring_cells
    # two or three rows of four squares make a clear box 2 x side + 0.3 um wide or more
    found = ring_cells("ring", [Square(name, side) for name in "abcd"], "ptap")
    assert len(found) == shapes
    assert all(min(cell.width, cell.height) - 2 * 1.19 <= 28.36 + 1e-9 for cell in found)


def test_ring_beyond_the_reach_fails():
    from ensemble_loops.muldiv.sizing.shapes import Part, ring_cells
    big = Part("big", kit.NFET_5V, 30.0, 30.0, 1, frozenset(), "VSS")
    with pytest.raises(SizingError, match="latch-up reach"):
        ring_cells("ring", [big], "ptap")


def test_ring_size_is_the_guard_ring_size():
    from ensemble_loops.muldiv.sizing.shapes import ring_size
    from ensemble_loops.primitives.guard_ring import GuardRing
    for kind in ("deep_nwell", "ptap", "nwell"):
        ring = GuardRing({"type": kind, "width": 10.0, "height": 4.0})
        assert ring_size(kind, 10.0, 4.0) == ring.size()


def test_ring_beyond_the_latch_up_reach_fails():
    from ensemble_loops.muldiv.sizing.shapes import ring_size
    ring_size("ptap", 28.36, 40.0)
    with pytest.raises(SizingError, match="LU.2"):
        ring_size("ptap", 28.365, 40.0)


def test_start_up_rings_in_rows_by_hand():
    from ensemble_loops.muldiv.sizing import area
    from ensemble_loops.muldiv.sizing.shapes import own_wells, ring_size
    parts = area.parts_of(area.elements(block_design()))
    stack = [parts[f"MPS1_{index}"] for index in range(2, 9)]
    width, height = ring_size("nwell", *stack[0].clear_box())
    shapes = own_wells("start-up stack", stack)
    assert len(shapes) == 7
    # seven rings side by side, or four beside each other over three, 2 um apart
    assert (shapes[0].width, shapes[0].height) == pytest.approx((7 * width + 12.0, height))
    assert (shapes[1].width, shapes[1].height) == pytest.approx((4 * width + 6.0,
                                                                 2 * height + 2.0))


def test_resistor_fold_just_past():
    from ensemble_loops.muldiv.sizing.shapes import (RES_END, RES_HEAD, resistor_fold,
                                                     resistor_size)
    design = block_design()      # 440 squares of 0.35 um, 154 um
    ends = 2 * (RES_HEAD + RES_END)
    assert resistor_fold(design, 38.5 + ends) == (4, 38.5)
    assert resistor_fold(design, 38.495 + ends) == (5, 30.8)
    # four fingers of 0.35 um, 0.48 um apart, and the implant 0.46 um beyond
    assert resistor_size(design, 38.5 + ends) == pytest.approx((3.76, 43.06))


def test_resistor_shapes_by_hand():
    from ensemble_loops.muldiv.sizing.shapes import RES_END, RES_HEAD, resistor_cells
    design = block_design()
    ends = 2 * (RES_HEAD + RES_END)
    shapes = resistor_cells(design, 38.5 + ends, ("r", "VSS"))
    # four to eight fingers of 154 um in all, each body on the grid
    assert [cell.shape for cell in shapes] == [f"{count} fingers of {body} um" for count, body
                                               in zip(range(4, 9), (38.5, 30.8, 25.67, 22, 19.25))]
    assert (shapes[0].width, shapes[0].height) == pytest.approx((3.76, 43.06))
    assert (shapes[-1].width, shapes[-1].height) == pytest.approx(
        (8 * 0.35 + 7 * 0.48 + 0.92, 19.25 + ends))


def test_resistor_too_low_fails():
    from ensemble_loops.muldiv.sizing.shapes import RES_END, RES_HEAD, resistor_fold
    with pytest.raises(SizingError, match="does not fit"):
        resistor_fold(block_design(), 2 * (RES_HEAD + RES_END))


def test_mim_size_by_hand():
    from ensemble_loops.muldiv.sizing.shapes import mim_size
    assert mim_size(16.0) == pytest.approx((17.86, 16.4))


def test_two_cells_scale_with_the_units():
    from dataclasses import replace
    from ensemble_loops.muldiv.sizing import area
    design = block_design()
    found = area.elements(design)
    recorded = {cell: (width, height) for cell, width, height, _, _ in area.TWO_CELLS}
    cells = area.output_cells(design, found, one_array=False)
    assert {cell.name: (cell.width, cell.height) for cell in cells} == recorded
    # each cell keeps the nets of its own ports, one pin each
    assert "TRIM0" not in cells[0].nets and "vcp" not in cells[1].nets
    assert {"g", "q", "VDD"} <= cells[0].nets & cells[1].nets
    assert [cell.pins for cell in cells] == [5, 9]
    # four times the input units, twice each side of the mirror
    mirror = area.output_cells(replace(design, inputs=4 * 135), found, one_array=False)[0]
    assert (mirror.width, mirror.height) == pytest.approx((2 * 181.79, 2 * 26.885), abs=0.005)


def test_one_output_array_is_the_primitive():
    from ensemble_loops.muldiv.design import array_params
    from ensemble_loops.muldiv.sizing import area
    from ensemble_loops.primitives.translinear_quad import TranslinearQuad
    from ensemble_loops.primitives.trim_dac import TrimDac
    design = block_design()
    array = TrimDac(array_params(design))
    cell = area.output_cells(design, area.elements(design), one_array=True)[0]
    assert (cell.width, cell.height, cell.pins) == (*array.size(), len(array.ports))
    quad = next(shapes[0] for shapes in area.block_cells(design) if shapes[0].name == "quad")
    assert quad.pins == len(TranslinearQuad(quad_params(design)).ports)


def test_area_budget_is_the_outline():
    from ensemble_loops.muldiv.sizing import area
    design = block_design()
    figures, plan, subtotal = area.area_budget(design, 30000)
    assert figures[0].value == pytest.approx(plan.width * plan.height)
    assert subtotal == pytest.approx(sum(cell.area for cell in plan.cells))
    assert len(plan.cells) == len(area.block_cells(design))
    assert plan.width == pytest.approx(max(cell.width for cell in plan.cells))
    assert subtotal < figures[0].value


def test_block_takes_the_best_shape_of_the_shared_well():
    from ensemble_loops.muldiv.sizing import area, packing
    design = block_design()
    cells = area.block_cells(design)
    index = next(index for index, shapes in enumerate(cells)
                 if shapes[0].name == "shared deep n-well")
    fixed = [packing.arrange(cells[:index] + ((shape,),) + cells[index + 1:]).area
             for shape in cells[index]]
    assert len(set(round(found, 3) for found in fixed)) > 1
    assert area.block_plan(design).area == pytest.approx(min(fixed))


def test_area_section_states_the_row_and_the_target():
    from ensemble_loops.muldiv.sizing import area
    design = block_design()
    figures, plan, subtotal = area.area_budget(design, 30000)
    text = area.area_text(design, figures, plan, subtotal)
    assert "at most 30000 um2" in text and "at most 27000 um2" in text
    assert f"{plan.width:.2f} um by {plan.height:.2f} um" in text
    for row in plan.rows:
        assert "; ".join(area.stack_text(stack) for stack in row.stacks) in text
    mirrored = [placed.cell.name for placed in plan.placed if placed.flipped]
    assert all(f"{name} (mirrored)" in text for name in mirrored)


def test_layout_lines_change_only_the_area():
    from ensemble_loops.muldiv.sizing import area, study
    design = block_design()
    chosen = study.Outcome(study.Lever("chosen", "the block's design", design), design,
                           {"tt": 1.0}, [4.0], 7.0, 1.5, 45.0, 0.0)
    lines = study.layout_lines(chosen)
    assert [line.lever.name for line in lines] == ["one output array", "shared deep n-well"]
    before = area.block_plan(design, one_array=False, shared=False).area
    assert all(f"({before:.0f} um2 with neither)" in line.lever.change for line in lines)
    assert lines[0].area == pytest.approx(area.block_plan(design, shared=False).area)
    assert lines[1].area == pytest.approx(area.block_plan(design, one_array=False).area)
    assert all(line.gain == chosen.gain and line.supply == chosen.supply for line in lines)
