# -----------------------------------------------------------------------------
# test_gradient.py   Mirror gain error under a threshold gradient
# -----------------------------------------------------------------------------

import math
import tomllib
from pathlib import Path

import pytest

from ensemble_loops.flow import kit
from ensemble_loops.flow.centroid_check import extract, flattened, select
from ensemble_loops.flow.placement import centroids
from ensemble_loops.flow.ring_check import read_top
from ensemble_loops.muldiv import gradient, gradient_deck
from ensemble_loops.muldiv.gradient import GradientError
from ensemble_loops.primitives.cascode_mirror import CascodeMirror
from ensemble_loops.primitives.trim_dac import TrimDac

ROOT   = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "params"
CASES  = ROOT / "tests" / "cases"

# n and U_T of the hand numbers, so n U_T = 37.5 mV
N       = 1.5
THERMAL = 0.025

FORMULAS = (gradient.first_order, gradient.exact_sum)


@pytest.fixture(scope="module")
def mirror():
    return CascodeMirror.from_file(PARAMS / "cascode_mirror.toml")


@pytest.fixture(scope="module")
def frozen():
    return gradient.read_two_arrays()


@pytest.fixture(scope="module")
def array_slots():
    return TrimDac.from_file(PARAMS / "trim_dac.toml").slots()


@pytest.fixture(scope="module")
def slots():
    return tomllib.loads((CASES / "gradient_array.toml").read_text())["slots"]


@pytest.fixture(scope="module")
def unit_slope(tmp_path_factory):
    return gradient.unit_slope(run_dir=tmp_path_factory.mktemp("unit_curves"))


# -----------------------------------------------------------------------------
# Hand calculation
# -----------------------------------------------------------------------------

def test_first_order_against_hand_number():
    # centroids (1, 0) and (4, 3), so g . d = 2 uV/um 3 um - 1 uV/um 3 um = 3 uV
    found = gradient.first_order([(0.0, 0.0), (2.0, 0.0)], [(4.0, 3.0)], (2e-6, -1e-6),
                                 N, THERMAL)
    assert found == pytest.approx(-8e-5, rel=1e-9)


def test_exact_sum_against_hand_number():
    # one unit each, 10 mV apart: exp(-10 mV / 37.5 mV) - 1
    found = gradient.exact_sum([(0.0, 0.0)], [(10.0, 0.0)], (1e-3, 0.0), N, THERMAL)
    assert found == pytest.approx(-0.2340717, rel=1e-6)


def test_offset_error_reads_both_axes():
    assert gradient.offset_error((3.0, 0.0), (0.0, 1e-6), N, THERMAL) == 0.0
    assert gradient.offset_error((0.0, 3.0), (0.0, 1e-6), N, THERMAL) == pytest.approx(-8e-5)


@pytest.mark.parametrize("formula", FORMULAS)
def test_swapped_legs_give_the_opposite_sign(formula):
    inputs, outputs = [(0.0, 0.0), (2.0, 1.0)], [(5.0, 4.0)]
    forward = formula(inputs, outputs, (1e-6, 2e-6), N, THERMAL)
    backward = formula(outputs, inputs, (1e-6, 2e-6), N, THERMAL)
    assert forward < 0 < backward
    assert backward == pytest.approx(-forward, rel=1e-3)


@pytest.mark.parametrize("formula", FORMULAS)
def test_zero_gradient_gives_zero(mirror, formula):
    inputs, outputs = gradient.two_arrays(mirror, 16)
    assert formula(inputs, outputs, (0.0, 0.0), N, THERMAL) == 0.0


@pytest.mark.parametrize("direction", [(1.0, 0.0), (0.0, 1.0), (-1.0, 1.0)])
def test_exact_sum_and_first_order_agree_for_small_gradients(mirror, direction):
    inputs, outputs = gradient.two_arrays(mirror, 16)
    small = tuple(1e-8 * value for value in direction)
    hand = gradient.first_order(inputs, outputs, small, N, THERMAL)
    assert hand != 0.0
    assert gradient.exact_sum(inputs, outputs, small, N, THERMAL) == pytest.approx(hand,
                                                                                  rel=1e-3)


def test_exact_sum_bends_away_from_first_order_for_large_gradients(mirror):
    inputs, outputs = gradient.two_arrays(mirror, 16)
    large = (0.0, 1e-4)
    hand = gradient.first_order(inputs, outputs, large, N, THERMAL)
    exact = gradient.exact_sum(inputs, outputs, large, N, THERMAL)
    assert abs(exact - hand) > 0.01 * abs(hand)


# -----------------------------------------------------------------------------
# Missing and garbled inputs
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("formula", FORMULAS)
@pytest.mark.parametrize("empty", ["inputs", "outputs"])
def test_empty_position_list_fails(formula, empty):
    legs = {"inputs": [(0.0, 0.0)], "outputs": [(1.0, 0.0)]}
    legs[empty] = []
    with pytest.raises(GradientError, match="no position"):
        formula(legs["inputs"], legs["outputs"], (1e-6, 0.0), N, THERMAL)


@pytest.mark.parametrize("formula", FORMULAS)
@pytest.mark.parametrize("points", [
    [(1.0,)],
    [(1.0, 2.0, 3.0)],
    ["ab"],
    [(math.nan, 0.0)],
    [(0.0, math.inf)],
    [(True, 0.0)],
    [("1.0", 0.0)],
    "12",
    None,
])
def test_garbled_position_list_fails(formula, points):
    with pytest.raises(GradientError):
        formula([(0.0, 0.0)], points, (1e-6, 0.0), N, THERMAL)


@pytest.mark.parametrize("formula", FORMULAS)
@pytest.mark.parametrize("value, n, thermal", [
    ((1e-6,), N, THERMAL),
    ("xy", N, THERMAL),
    ((math.nan, 0.0), N, THERMAL),
    ((1e-6, 0.0), 0.0, THERMAL),
    ((1e-6, 0.0), N, -THERMAL),
    ((1e-6, 0.0), None, THERMAL),
])
def test_garbled_gradient_or_slope_fails(formula, value, n, thermal):
    with pytest.raises(GradientError):
        formula([(0.0, 0.0)], [(1.0, 0.0)], value, n, thermal)


def test_thermal_voltage_at_27_c():
    assert gradient.thermal_voltage(27.0) == pytest.approx(25.865e-3, rel=1e-4)


# -----------------------------------------------------------------------------
# Positions
# -----------------------------------------------------------------------------

def test_codes_at_the_ends_of_the_range():
    assert gradient.switched(0) == {"B"}
    assert gradient.switched(31) == {"B", "0", "1", "2", "3", "4"}
    for code in (-1, 32, True, 16.0):
        with pytest.raises(GradientError, match="lies outside"):
            gradient.switched(code)


def test_two_arrays_counts_and_stack(mirror):
    for code, units in ((16, 136), (0, 120), (31, 151)):
        inputs, outputs = gradient.two_arrays(mirror, code)
        assert (len(inputs), len(outputs)) == (135, units)

    # every output unit lies above the gap over the whole mirror cell
    inputs, outputs = gradient.two_arrays(mirror, 16)
    assert min(y for _, y in outputs) > mirror.plan.bbox[3] + gradient.STACK_GAP
    assert gradient.centroid(inputs)[0] == pytest.approx(centroids(mirror.plan.runs)["PI"][0])


@pytest.mark.parametrize("code", [16, 0])
def test_two_arrays_offset_as_before_the_one_array(mirror, code):
    # output centroid from the input's with the DAC built at 7750c0f
    inputs, outputs = gradient.two_arrays(mirror, code)
    found = [b - a for a, b in zip(gradient.centroid(inputs), gradient.centroid(outputs))]
    assert found == pytest.approx([-1.160, 34.965], abs=5e-4)


def test_frozen_slots_and_outline(frozen):
    assert len(frozen.slots) == 153
    assert frozen.bbox == pytest.approx((-1.34, -1.34, 153.035, 34.795))
    assert {symbol for symbol, _, _ in frozen.slots} == {"B", "D", "0", "1", "2", "3", "4"}


def garbled_two_arrays(name, tmp_path):
    case = tomllib.loads((CASES / "gradient_two_arrays_garbled.toml").read_text())[name]
    text = gradient.TWO_ARRAYS.read_text()
    assert text.count(case["find"]) == 1
    path = tmp_path / f"{name}.csv"
    path.write_text(text.replace(case["find"], case["put"]))
    return path, case.get("match")


@pytest.mark.parametrize("name", [
    "input_leg", "text_position", "nan_position", "short_row", "repeated", "past_right_edge",
    "past_bottom_edge", "bit_1_short", "bit_0_long", "no_header", "no_outline",
    "two_outlines", "text_outline", "zero_outline",
])
def test_garbled_two_array_slots_fail(mirror, tmp_path, name):
    path, match = garbled_two_arrays(name, tmp_path)
    with pytest.raises(GradientError, match=match):
        gradient.two_arrays(mirror, 16, path=path)


@pytest.mark.parametrize("name", ["inside_right_edge", "inside_bottom_edge"])
def test_slots_just_inside_the_outline_are_read(tmp_path, name):
    path, _ = garbled_two_arrays(name, tmp_path)
    assert len(gradient.read_two_arrays(path).slots) == 153


@pytest.mark.parametrize("text", [None, ""])
def test_missing_or_empty_two_array_slots_fail(mirror, tmp_path, text):
    path = tmp_path / "slots.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(GradientError, match="cannot read" if text is None else "header"):
        gradient.two_arrays(mirror, 16, path=path)


def test_gap_at_and_past_its_limit(mirror):
    gradient.two_arrays(mirror, 16, gap=0.0)
    with pytest.raises(GradientError, match="overlaps"):
        gradient.two_arrays(mirror, 16, gap=-0.005)


def test_stacked_error_follows_the_cell_distance(mirror, frozen):
    slope, rise = N * THERMAL, (0.0, 1e-6)
    near = gradient.cell_distance(mirror, frozen)
    at_gap = gradient.first_order(*gradient.two_arrays(mirror, 16), rise, N, THERMAL)
    assert gradient.stacked_error(mirror, 16, near, rise, N, THERMAL) == \
        pytest.approx(at_gap, rel=1e-9)
    further = gradient.stacked_error(mirror, 16, near + 10.0, rise, N, THERMAL)
    assert further - at_gap == pytest.approx(-1e-5 / slope, rel=1e-6)


@pytest.mark.magic
def test_mirror_positions_match_the_drawn_gates(mirror, tmp_path):
    gds, _ = mirror.build(tmp_path)
    layout, top = read_top(gds)
    transistors, _ = extract(*flattened(layout, top))
    groups, _ = select(transistors, {"G"}, "VDD")
    drawn = [point for group in groups if group.gate.label == "G" for point in group.points]

    def rounded(points):
        return sorted((round(x, 3), round(y, 3)) for x, y in points)

    assert rounded(drawn) == rounded(gradient.mirror_inputs(mirror))


def test_one_array_from_hand_made_slots(slots):
    # input leg (3, 1); code 16 adds segment 4 at (3, 2) and code 1 segment 0 at (3, 0)
    rise = (0.0, 1e-5)
    expected = {16: -5.333333e-5, 1: 5.333333e-5, 0: 0.0, 17: 0.0}
    for code, error in expected.items():
        inputs, outputs = gradient.one_array(slots, code)
        assert len(inputs) == 4
        assert gradient.first_order(inputs, outputs, rise, N, THERMAL) == \
            pytest.approx(error, rel=1e-6, abs=1e-15)
        assert gradient.first_order(inputs, outputs, (1e-5, 0.0), N, THERMAL) == 0.0


@pytest.mark.parametrize("name, match", [
    ("unknown", "symbol 'X'"),
    ("no_input", "input leg slots: no position"),
    ("repeated", "sits on slot 2"),
    ("text_position", "slot 2"),
    ("short_slot", "not \\(symbol, x, y\\)"),
    ("no_base", "output slots of code 0: no position"),
])
def test_one_array_refuses_garbled_slots(name, match):
    garbled = tomllib.loads((CASES / "gradient_garbled.toml").read_text())
    with pytest.raises(GradientError, match=match):
        gradient.one_array(garbled[name], 0)


@pytest.mark.parametrize("code, units, offset", [
    (0, 120, -0.0343), (16, 136, -0.0343), (1, 121, -0.0725), (31, 151, -0.0649),
])
def test_one_array_from_the_trim_dac(array_slots, code, units, offset):
    inputs, outputs = gradient.one_array(array_slots, code)
    assert (len(inputs), len(outputs)) == (135, units)
    found = [b - a for a, b in zip(gradient.centroid(inputs), gradient.centroid(outputs))]
    assert found == pytest.approx([offset, 0.0], abs=5e-5)


def test_one_array_refuses_a_missing_list():
    with pytest.raises(GradientError, match="expected a list"):
        gradient.one_array(None, 16)


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def test_deck_holds_every_unit_and_one_thread():
    inputs, outputs = [(0.0, 0.0), (10.0, 0.0)], [(2.0, 0.0), (4.0, 0.0), (20.0, 0.0)]
    text = gradient_deck.deck(inputs, outputs, [(1e-6, 0.0), (0.0, 1e-6)])
    units = [line for line in text.splitlines() if line.startswith("Xm")]
    assert len(units) == 5
    assert all(f" {kit.PFET_5V} L=8 W=0.5 nf=1" in line for line in units)
    assert "set num_threads=1" in text
    assert ".lib " in text and " tt" in text and ".temp 27" in text

    # the unit farthest along +x gets its gate raised most, 10 uV from the centre
    alters = [line for line in text.splitlines() if line.startswith("alter")]
    assert len(alters) == 10
    assert "alter vo3 = 1.000000000e-05" in alters[:5]
    assert "alter vi1 = -1.000000000e-05" in alters[:5]


@pytest.mark.parametrize("gradients, current, match", [
    ([], 100e-9, "no gradient"),
    ([(1e-6,)], 100e-9, "pair"),
    ([(1e-6, 0.0)], 0.0, "not positive"),
    ([(1e-6, 0.0)], -1e-9, "not positive"),
])
def test_deck_refuses_garbled_settings(gradients, current, match):
    with pytest.raises(GradientError, match=match):
        gradient_deck.deck([(0.0, 0.0)], [(1.0, 0.0)], gradients, current)


# -----------------------------------------------------------------------------
# Hand against ngspice
# -----------------------------------------------------------------------------

@pytest.mark.ngspice
def test_unit_slope_from_the_curves(unit_slope):
    n = unit_slope / gradient.thermal_voltage(27.0)
    assert 1.0 < n < 3.0


@pytest.mark.ngspice
def test_two_array_figures_as_before_the_one_array(mirror, unit_slope):
    thermal = gradient.thermal_voltage(27.0)
    inputs, outputs = gradient.two_arrays(mirror, 16)
    for rise, figure in (((1e-6, 0.0), 21.657e-6), ((0.0, 1e-6), -652.780e-6)):
        found = gradient.first_order(inputs, outputs, rise, unit_slope / thermal, thermal)
        assert found == pytest.approx(figure, rel=2e-3), rise


@pytest.mark.ngspice
@pytest.mark.parametrize("code", [16, 0])
def test_hand_and_simulated_errors_agree(mirror, unit_slope, tmp_path, code):
    inputs, outputs = gradient.two_arrays(mirror, code)
    thermal = gradient.thermal_voltage(27.0)
    n = unit_slope / thermal
    rises = [(1e-6, 0.0), (0.0, 1e-6), (0.0, 0.0)]
    simulated = gradient_deck.simulate(inputs, outputs, rises, run_dir=tmp_path)
    for rise, found in zip(rises[:2], simulated):
        hand = gradient.first_order(inputs, outputs, rise, n, thermal)
        assert found == pytest.approx(hand, rel=0.10), rise
    assert abs(simulated[2]) < 1e-7


@pytest.mark.ngspice
def test_one_array_hand_and_simulated_errors_agree(array_slots, unit_slope, tmp_path):
    # Code 1 under 1 uV/um along x is the largest one-array figure: first order
    # +1.353 ppm, exponential sum +1.474 ppm, ngspice +1.476 ppm. The sum is
    # the hand figure because the legs' unequal spread in x adds 0.12 ppm.
    inputs, outputs = gradient.one_array(array_slots, 1)
    thermal = gradient.thermal_voltage(27.0)
    n = unit_slope / thermal
    rises = [(1e-6, 0.0), (0.0, 0.0)]
    simulated = gradient_deck.simulate(inputs, outputs, rises, run_dir=tmp_path)
    hand = gradient.exact_sum(inputs, outputs, rises[0], n, thermal)
    assert hand == pytest.approx(1.474e-6, rel=0.01)
    assert simulated[0] == pytest.approx(hand, rel=0.05)
    assert abs(simulated[1]) < 1e-9


@pytest.mark.ngspice
def test_command_line_table(capsys):
    assert gradient.main(["--params", str(PARAMS)]) == 0
    lines = capsys.readouterr().out.splitlines()
    for placement, rows in (("two arrays", 4), ("one array", 6)):
        found = [line for line in lines if line.startswith(placement + " ")]
        assert len(found) == rows
        assert all(line.endswith("not run") for line in found)


def test_command_line_refuses_missing_params(tmp_path, capsys):
    assert gradient.main(["--params", str(tmp_path)]) == 1
    assert "not found" in capsys.readouterr().err


def test_command_line_refuses_missing_two_array_slots(tmp_path, capsys):
    absent = tmp_path / "slots.csv"
    assert gradient.main(["--params", str(PARAMS), "--two-arrays", str(absent)]) == 1
    assert "cannot read" in capsys.readouterr().err
