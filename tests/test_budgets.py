# -----------------------------------------------------------------------------
# test_budgets.py   Hand sizing budgets of the multiplier/divider
# -----------------------------------------------------------------------------

import dataclasses
import math
from pathlib import Path
from string import Template

import numpy as np
import pytest

from ensemble_loops.flow import curves, kit
from ensemble_loops.flow.spice_run import SizingError, read_table, run_ngspice
from ensemble_loops.muldiv.calibration import MID_CODE
from ensemble_loops.muldiv.design import (FULL_POINT, UNIT_POINT, VDD, VDD_LOW, Design,
                                          block_design, code_for)
from ensemble_loops.muldiv.operating_point import cascode_source, low_current, solve
from ensemble_loops.muldiv.sizing.area import area_budget, quad_area
from ensemble_loops.muldiv.sizing.budgets import run_budgets
from ensemble_loops.muldiv.sizing.corners import LOAD, Library, centred
from ensemble_loops.muldiv.sizing.figure import Figure, spec_limits, worst
from ensemble_loops.muldiv.sizing.line import headroom_budget, line_budget
from ensemble_loops.muldiv.sizing.mismatch import (SPAN_SIGMAS, gain_budget, mismatch_budget,
                                                   model_budget, steps, tail, trim_budget)
from ensemble_loops.muldiv.sizing.report import report_text
from ensemble_loops.muldiv.sizing.settling import (SETTLE_TO, STEP, follower_loops,
                                                   margin_budget, node_taus, settle_time,
                                                   settling_budget)
from ensemble_loops.muldiv.sizing.study import LANDED, buffered_line, levers
from ensemble_loops.muldiv.sizing.supply import startup_budget, supply_budget
from ensemble_loops.muldiv.sizing.transfer import loop_output, transfer_budget, weak_inversion_budget

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DOC   = ROOT / "doc" / "sizing.md"

EPSILON = 1e-6

SIZING = "ensemble_loops.muldiv.sizing"

# -----------------------------------------------------------------------------
# Figures and their judgement
# -----------------------------------------------------------------------------


def test_maximum_just_past():
    assert Figure("x", "tt", 5.0, 5.0, "%").met
    assert not Figure("x", "tt", 5.0 + EPSILON, 5.0, "%").met


def test_minimum_just_past():
    assert Figure("x", "tt", 0.0, 0.0, "V", sense="min").met
    assert not Figure("x", "tt", -EPSILON, 0.0, "V", sense="min").met


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_figure_not_a_number_fails(value):
    with pytest.raises(SizingError, match="not a number"):
        Figure("x", "tt", value, 1.0, "%")


def test_figure_unknown_sense_fails():
    with pytest.raises(SizingError, match="neither max nor min"):
        Figure("x", "tt", 1.0, 1.0, "%", sense="equal")


def test_worst_in_both_orders():
    small = Figure("x", "tt", 4.0, 5.0, "%")
    large = Figure("x", "ss_cold", 4.5, 5.0, "%")
    assert worst([small, large]) is large
    assert worst([large, small]) is large
    low = Figure("y", "tt", 0.2, 0.0, "V", sense="min")
    lower = Figure("y", "ff_hot", 0.1, 0.0, "V", sense="min")
    assert worst([low, lower]) is lower
    assert worst([lower, low]) is lower


def test_worst_of_nothing_fails():
    with pytest.raises(SizingError, match="no figure"):
        worst([])


# -----------------------------------------------------------------------------
# Tail, settling and code relation
# -----------------------------------------------------------------------------

def test_tail_of_a_normal_is_two_and_a_half_sigma():
    # P(|N| > 2.4977 sigma) = 1/80
    assert tail(0.0, 1.0) == pytest.approx(2.4977, abs=1e-3)


def test_tail_of_a_uniform():
    assert tail(0.5, 0.0) == pytest.approx(0.5 * (1 - 1 / 80))


def test_tail_grows_with_either_part():
    base = tail(0.5, 0.3)
    assert 0.5 < base < 0.5 + 2.5 * 0.3
    assert tail(0.6, 0.3) > base
    assert tail(0.5, 0.4) > base


@pytest.mark.parametrize("half, sigma", [(0.0, 0.0), (-0.1, 0.2), (0.1, -0.2)])
def test_tail_rejects_bad_widths(half, sigma):
    with pytest.raises(SizingError):
        tail(half, sigma)


def test_settling_of_one_pole():
    assert settle_time([1e-6]) == pytest.approx(1e-6 * math.log(100), rel=2e-3)


def test_settling_of_two_poles_in_both_orders():
    # unequal poles a and b: 1 - y = (a e^(-t/a) - b e^(-t/b)) / (a - b)
    a, b = 1e-6, 0.4e-6
    low, high = 0.0, 20 * a
    for _ in range(80):
        middle = 0.5 * (low + high)
        if (a * math.exp(-middle / a) - b * math.exp(-middle / b)) / (a - b) > 0.01:
            low = middle
        else:
            high = middle
    exact = 0.5 * (low + high)
    assert settle_time([a, b]) == pytest.approx(exact, rel=5e-3)
    assert settle_time([b, a]) == pytest.approx(settle_time([a, b]), rel=1e-9)


@pytest.mark.parametrize("taus", [[], [0.0], [1e-6, float("nan")], [-1e-6]])
def test_settling_rejects_bad_time_constants(taus):
    with pytest.raises(SizingError):
        settle_time(taus)


def test_code_of_unit_gain_is_sixteen():
    assert code_for(1.0, Design()) == MID_CODE


def test_code_clamps_just_past_each_end():
    design = Design()
    low_end = 1 / design.k(31)
    high_end = 1 / design.k(0)
    assert code_for(low_end, design) == 31
    assert code_for(low_end * 0.999, design) == 31
    assert code_for(high_end, design) == 0
    assert code_for(high_end * 1.001, design) == 0


@pytest.mark.parametrize("gain", [0.0, -1.0, float("nan"), float("inf")])
def test_code_rejects_bad_gains(gain):
    with pytest.raises(SizingError):
        code_for(gain, Design())


# -----------------------------------------------------------------------------
# Specification file
# -----------------------------------------------------------------------------

def test_limits_of_the_specification():
    limits = spec_limits()
    assert limits["transfer_error"] == 5
    assert limits["area"] == 30000


def test_limits_file_missing(tmp_path):
    with pytest.raises(SizingError, match="not found"):
        spec_limits(tmp_path / "absent.toml")


def test_limits_file_garbled(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\nname = ")
    with pytest.raises(SizingError):
        spec_limits(path)


def test_limits_file_without_a_row(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "area"\nmax = 30000\n')
    with pytest.raises(SizingError, match="transfer_error"):
        spec_limits(path)


# -----------------------------------------------------------------------------
# Sweep files
# -----------------------------------------------------------------------------

GEOMETRIES = [curves.Geometry("quad", "nfet", 200.0, 2.0, 20)]


def test_sweep_missing(tmp_path):
    with pytest.raises(SizingError, match="missing"):
        curves.read_run(tmp_path, "tt", [27.0], GEOMETRIES)


def test_sweep_garbled(tmp_path):
    names = ["v-sweep"] + [f"i({curves.source(GEOMETRIES[0], index)})"
                           for index in range(len(curves.VDS_GRID) + 1)]
    rows = [" ".join(names)]
    for index in range(curves.POINTS):
        rows.append(" ".join([f"{index * curves.VGS_STEP:.6e}"] + ["1e-9"] * (len(names) - 1)))
    rows[400] = rows[400].replace("1e-9", "garbled", 1)
    (tmp_path / "nfet_p27.dat").write_text("\n".join(rows) + "\n")
    with pytest.raises(SizingError, match="not a number"):
        curves.read_run(tmp_path, "tt", [27.0], GEOMETRIES)


def test_sweep_with_a_short_curve_fails():
    vgs = np.arange(10) * 0.1
    with pytest.raises(SizingError, match="shape"):
        curves.Curve(GEOMETRIES[0], vgs, np.ones((3, 10)), 1e-12)


# -----------------------------------------------------------------------------
# Budgets on the kit's curves
# -----------------------------------------------------------------------------

def just_past(run, figures_of):
    """Run a budget at a loose limit, then just under its worst figure."""
    loose = figures_of(run(1e9))
    found = worst(loose)
    assert found.met
    tight = figures_of(run(found.value - EPSILON))
    assert not worst(tight).met
    return found


@pytest.mark.ngspice
def test_transfer_just_past(block):
    library, design = block
    just_past(lambda limit: transfer_budget(library, design, limit), lambda out: out[0])


@pytest.mark.ngspice
def test_settling_just_past(block):
    library, design = block
    just_past(lambda limit: settling_budget(library, design, limit), lambda out: out[0])


@pytest.mark.ngspice
def test_line_just_past(block):
    library, design = block
    just_past(lambda limit: line_budget(library, design, limit), lambda out: out[0])


@pytest.mark.ngspice
def test_supply_just_past(block):
    library, design = block
    just_past(lambda limit: supply_budget(library, design, limit), lambda out: out)


def test_area_just_past():
    design = Design()
    just_past(lambda limit: area_budget(design, limit), lambda out: out[0])


@pytest.mark.ngspice
def test_gain_just_past(block):
    library, design = block
    _, rows = mismatch_budget(library, design)
    just_past(lambda limit: gain_budget(library, design, limit, rows), lambda out: out[0])


@pytest.mark.ngspice
def test_model_gain_just_past(block):
    library, design = block
    _, rows = mismatch_budget(library, design)
    _, gain_rows = gain_budget(library, design, 1.5, rows)
    just_past(lambda limit: model_budget(library, design, gain_rows, limit), lambda out: out[0])


@pytest.mark.ngspice
def test_pin_limit_just_past(block, monkeypatch):
    library, design = block
    figures, _ = headroom_budget(library, design)
    pins = [figure for figure in figures if figure.budget == "pin voltage"]
    highest = worst(pins)
    monkeypatch.setattr(f"{SIZING}.line.PIN_MAX", highest.value - EPSILON)
    figures, _ = headroom_budget(library, design)
    assert not worst([figure for figure in figures if figure.budget == "pin voltage"]).met


@pytest.mark.ngspice
def test_lsb_just_past(block, monkeypatch):
    library, design = block
    _, rows = mismatch_budget(library, design)
    monkeypatch.setattr(f"{SIZING}.mismatch.LSB_MAX", max(steps(design)) - EPSILON)
    figures, _, _ = trim_budget(library, design, rows)
    assert not next(figure for figure in figures if figure.budget == "LSB").met


@pytest.mark.ngspice
def test_span_just_past(block, monkeypatch):
    library, design = block
    _, rows = mismatch_budget(library, design)
    figures, _, _ = trim_budget(library, design, rows)
    spans = [figure for figure in figures if figure.budget == "span"]
    tightest = worst(spans)
    monkeypatch.setattr(f"{SIZING}.mismatch.SPAN_SIGMAS",
                        SPAN_SIGMAS * (tightest.value + EPSILON) / tightest.limit)
    figures, _, _ = trim_budget(library, design, rows)
    assert not worst([figure for figure in figures if figure.budget == "span"]).met


@pytest.mark.ngspice
def test_mismatch_target_just_past(block, monkeypatch):
    library, design = block
    figures, _ = mismatch_budget(library, design)
    found = worst(figures)
    monkeypatch.setattr(f"{SIZING}.mismatch.SIGMA_TARGET", found.value + EPSILON)
    assert worst(mismatch_budget(library, design)[0]).met
    monkeypatch.setattr(f"{SIZING}.mismatch.SIGMA_TARGET", found.value - EPSILON)
    assert not worst(mismatch_budget(library, design)[0]).met


@pytest.mark.ngspice
def test_startup_leak_just_past(block, monkeypatch):
    library, design = block
    leaks = [figure for figure in startup_budget(library, design)
             if figure.budget == "start-up leakage"]
    monkeypatch.setattr(f"{SIZING}.supply.STARTUP_LEAK", worst(leaks).value - 1e-9)
    leaks = [figure for figure in startup_budget(library, design)
             if figure.budget == "start-up leakage"]
    assert not worst(leaks).met


@pytest.mark.ngspice
def test_budgets_fail_on_a_missing_curve(block):
    library, design = block
    broken = Library({"tt": library.processes["tt"]}, design)
    with pytest.raises(SizingError, match="process ss"):
        transfer_budget(broken, design, 5.0)


# -----------------------------------------------------------------------------
# Second simulations
# -----------------------------------------------------------------------------

def fill(name, **values):
    return Template((CASES / name).read_text()).substitute(models=kit.combined_models(), **values)


@pytest.mark.ngspice
def test_loop_against_an_ideal_loop_in_ngspice(block, tmp_path):
    library, design = block
    loop = design.loop()
    inputs = (100e-9, 100e-9, 20e-9)
    sizes = {}
    for key, geometry in zip(("a", "b", "c", "out"), loop):
        sizes.update({f"w_{key}": f"{geometry.w:g}", f"nf_{key}": geometry.nf})
    deck = fill("loop_ideal.spice", i_a=f"{inputs[0]:g}", i_b=f"{inputs[1]:g}",
                i_c=f"{inputs[2]:g}", l=f"{design.quad_l:g}", **sizes)
    path = run_ngspice(deck, tmp_path, "loop.dat")
    # the op plot's scale is the first node of the deck
    row = read_table(path, ["ref", "iout", "v(da)", "v(db)", "v(dc)"], 1)[0][1:]
    assert row[1:] == pytest.approx([1.0, 1.0, 1.0], abs=2e-3)

    corner = library.corner("tt", 27.0)
    by_hand = loop_output([corner[geometry.name] for geometry in loop], *inputs)
    ideal = inputs[0] * inputs[1] / inputs[2]
    # the error of reading from the curves against the one from ngspice
    assert (by_hand / ideal - 1) * 100 == pytest.approx((row[0] / ideal - 1) * 100, abs=0.1)
    assert by_hand == pytest.approx(row[0], rel=1e-3)


@pytest.mark.ngspice
def test_load_settling_against_a_transient(block, tmp_path):
    library, design = block
    deck = fill("load_step.spice", w=f"{LOAD.w:g}", l=f"{LOAD.l:g}", nf=LOAD.nf)
    path = run_ngspice(deck, tmp_path, "step.dat")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    assert lines[0] == ["time", "idiode"]
    table = np.array([[float(field) for field in line] for line in lines[1:]])
    time, current = table[:, 0], table[:, 1]
    assert current[time < 0.9e-6] == pytest.approx(100e-9, rel=1e-3)
    assert current[-1] == pytest.approx(200e-9, rel=1e-3)
    outside = np.flatnonzero(np.abs(current / 200e-9 - 1) > SETTLE_TO)
    simulated = time[outside[-1] + 1] - 1.0005e-6

    corner = library.corner("tt", 27.0)
    point = solve(design, corner, VDD, STEP[1], MID_CODE)
    nodes = node_taus(design, corner, point, MID_CODE)
    _, _, _, tau, _ = next(node for node in nodes if node[0] == "load")
    # the sizing's load node carries the block's output, 200 nA times k(16)
    tau *= point.i_out / 200e-9
    assert settle_time([tau]) == pytest.approx(simulated, rel=0.15)


@pytest.mark.ngspice
def test_pin_b_against_the_headroom_deck(block):
    # two stacked 200 um diodes at 500 nA, ss, -40 C: 1.519 V in the evidence
    # deck, which the landed loop of four equal devices repeats
    library, _ = block
    corner = library.corner("ss", -40.0)
    point = solve(LANDED, corner, VDD_LOW, FULL_POINT, 31, 1.6)
    assert point.nodes["pin_b"] == pytest.approx(1.519, abs=0.005)


@pytest.mark.ngspice
def test_one_quad_device_mismatch_by_hand(block):
    # sigma(V_T) = 8.2 mV um / sqrt(W L) over n U_T of 57.4 mV at tt
    library, design = block
    _, rows = mismatch_budget(library, design)
    entries = {name: total for name, total, _ in next(row for row in rows if row[0] == "tt")[3]}
    for name, geometry in zip(("MA", "MB", "MC", "MO"), design.loop()):
        by_hand = 8.2e-3 / math.sqrt(geometry.area) / 0.0574 * 100
        assert entries[name] == pytest.approx(by_hand, rel=0.03)


@pytest.mark.ngspice
def test_reference_current_by_hand(block):
    # weak inversion: I = n U_T ln K / R, with n U_T of the unit at that current
    library, design = block
    corner = library.corner("tt", 27.0)
    current = solve(design, corner, VDD, UNIT_POINT, MID_CODE).i_ref
    slope = corner[design.sink.name].slope(current, 1.0)
    by_hand = slope * math.log(design.ratio) / (corner.sheet * design.squares)
    assert current == pytest.approx(by_hand, rel=0.15)


@pytest.mark.ngspice
def test_line_without_cascode_against_the_plan(block):
    # the plan's sweep: a quad-size nfet moves 0.7 % to 0.9 % for 0.6 V of drain
    library, design = block
    _, rows = line_budget(library, design, 1.0)
    bare = next(row for row in rows if row[0] == "tt")[2]
    assert 0.5 < bare < 1.2


# -----------------------------------------------------------------------------
# Datasheet
# -----------------------------------------------------------------------------

@pytest.mark.ngspice
def test_datasheet_is_current(block):
    library, design = block
    budgets = run_budgets(library, design, spec_limits())
    assert report_text(library, design, budgets) == DOC.read_text()


@pytest.mark.magic
def test_quad_area_against_the_drawn_quad(tmp_path):
    import klayout.db as db
    from ensemble_loops.primitives.translinear_quad import TranslinearQuad

    quad = TranslinearQuad.from_file(ROOT / "params" / "translinear_quad.toml")
    gds, _ = quad.build(tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    drawn = box.width() * box.height()
    assert quad_area(block_design()) == pytest.approx(drawn, rel=0.03)


# -----------------------------------------------------------------------------
# Input cascode, follower loops and the study
# -----------------------------------------------------------------------------

@pytest.mark.ngspice
def test_landed_transfer_error_against_its_schematic(block):
    # the schematic of the landed design read 4.68 % at ff_hot and 3.02 % at
    # ss_hot, both at 20 nA, where the input cascode runs in triode
    library, _ = block
    landed = centred(library, LANDED)
    library.design = landed
    try:
        figures, _ = transfer_budget(library, landed, 5.0)
    finally:
        library.design = block[1]
    found = {figure.corner: figure.value for figure in figures}
    assert found["ff_hot"] == pytest.approx(4.68, abs=0.5)
    assert found["ss_hot"] == pytest.approx(3.02, abs=0.5)


def test_cascode_source_in_triode_sits_above_its_drain():
    class Flat:
        # saturated current exp(V_SG / 0.05) times a linear rise up to 0.1 V
        def current(self, vgs, vds):
            return 1e-12 * math.exp(vgs / 0.05) * min(vds / 0.1, 1.0)

        def vgs_at(self, current, vds=None):
            return 0.05 * math.log(current / 1e-12)

    curve = Flat()
    current = 1e-9
    gate = 1.0
    # saturated: the source sits V_SG above the gate
    source = cascode_source(curve, current, gate, drain=0.5, vdd=3.3, guess=2.0)
    assert source == pytest.approx(gate + curve.vgs_at(current))
    # the drain above that point: triode, a few millivolts above the drain
    drain = gate + curve.vgs_at(current) + 0.01
    source = cascode_source(curve, current, gate, drain=drain, vdd=3.3, guess=2.0)
    assert drain < source < drain + 0.1
    assert low_current(curve, source - gate, source - drain) == pytest.approx(current, rel=1e-6)


@pytest.mark.ngspice
def test_follower_margin_just_past(block):
    library, design = block
    least = worst(margin_budget(library, design))
    assert worst(margin_budget(library, design, least.value - EPSILON)).met
    assert not worst(margin_budget(library, design, least.value + EPSILON)).met


@pytest.mark.ngspice
def test_follower_margin_by_hand(block):
    # all inputs at 500 nA at tt: MA at 500 nA into the pin capacitance, FA at
    # its sink less 500 nA into the gates of MA and MB, at about 57 mV and 60 mV
    library, design = block
    corner = library.corner("tt", 27.0)
    point = solve(design, corner, VDD, (500e-9, 500e-9, 500e-9), MID_CODE)
    parts = {part.name: part for part in point.parts}
    pin = corner[design.follower.name].cgg + corner.mim * design.pin_cap ** 2
    crossing = 500e-9 / 0.0574 / pin
    gates = sum(corner[geometry.name].cgg for geometry in design.loop()[:2])
    pole = parts["FA"].current / 0.060 / gates
    by_hand = 90 - math.degrees(math.atan(crossing / pole))
    assert follower_loops(design, corner, point)["A"] == pytest.approx(by_hand, abs=4)


@pytest.mark.ngspice
def test_buffer_capacitor_by_hand(block):
    # the loop crosses at g_m of the input leg at 500 nA over the capacitor, and
    # sits tan(30 degrees) below the follower's pole there
    library, design = block
    corner = library.corner("tt", 27.0)
    point = solve(design, corner, VDD, STEP[1], MID_CODE)
    compensation, line = buffered_line(design, corner, point)
    unit = corner[design.unit.name]
    gm_high = 500e-9 / unit.slope(500e-9 / design.inputs)
    pole = line[2] / line[1]
    assert compensation[1] == pytest.approx(gm_high / (pole * math.tan(math.radians(30))),
                                            rel=0.05)
    assert compensation[1] > line[1] * gm_high / line[2]


def test_chosen_loop_is_smaller_than_the_plan_at_a_b_and_out():
    # MA, MB and MO are 160, 180 and 120 um by 2 um, so their weak-inversion figures miss
    figures = weak_inversion_budget(block_design())
    missed = sorted({figure.corner for figure in figures if not figure.met})
    assert missed == ["A", "B", "OUT"]


def test_each_lever_changes_the_landed_design_alone():
    found = levers(block_design())
    assert found[0].design == LANDED and found[-1].design == block_design()
    for lever in found[1:-1]:
        changed = [field.name for field in dataclasses.fields(Design)
                   if getattr(lever.design, field.name) != getattr(LANDED, field.name)]
        assert 1 <= len(changed) <= 2, (lever.name, changed)
