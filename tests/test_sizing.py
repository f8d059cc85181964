# -----------------------------------------------------------------------------
# test_sizing.py   Loop device sweeps and quad size pick
# -----------------------------------------------------------------------------

import itertools
import math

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
