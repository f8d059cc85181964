# -----------------------------------------------------------------------------
# test_model.py   Mismatch model of the multiplier/divider
# -----------------------------------------------------------------------------

import dataclasses
import math

import numpy as np
import pytest

from ensemble_loops.flow.spice_run import SizingError
from ensemble_loops.muldiv import calibration, model
from ensemble_loops.muldiv.sizing.corners import CORNERS, GAIN_CORNERS
from ensemble_loops.muldiv.sizing.mismatch import (balanced_weight, gain_budget, mismatch_budget,
                                                   model_budget, tail_level)

# a tt-like setting, without the kit's curves
TT = model.Setting("tt", quad_areas=(400.0,) * 4, unit_area=6.25, inputs=calibration.BASE + 16,
                   base=calibration.BASE, a_vt_n=8.2e-3, a_vt_p=12e-3, slope_quad_trim=0.0574,
                   slope_quad=0.0574, slope_unit_trim=0.047, slope_unit=0.047)
COLD = dataclasses.replace(TT, name="cold", slope_quad=0.0443, slope_unit=0.040)

ROW = 1.5           # %, the gain row

SWAP_MSB = (4, 1, 2, 3, 0)      # TRIM[4] and TRIM[0] swapped
SWAP_LOW = (1, 0, 2, 3, 4)      # TRIM[1] and TRIM[0] swapped

# -----------------------------------------------------------------------------
# Setting and draw
# -----------------------------------------------------------------------------


@pytest.mark.parametrize("change", [{"quad_areas": (400.0, 400.0, 0.0, 400.0)},
                                    {"quad_areas": (400.0,) * 3}, {"quad_areas": 400.0},
                                    {"slope_unit": -0.05}, {"gain": float("nan")},
                                    {"inputs": 0}, {"base": 1.5}, {"search": 1}])
def test_garbled_setting_fails(change):
    with pytest.raises(SizingError):
        dataclasses.replace(TT, **change)


@pytest.mark.parametrize("count", [0, -3, 2.5])
def test_bad_sample_count_fails(count):
    with pytest.raises(SizingError):
        model.draw(TT, count, 1)


def test_same_seed_same_prediction():
    first = model.predict(TT, count=200, seed=7)
    second = model.predict(TT, count=200, seed=7)
    assert np.array_equal(first.residual, second.residual)


def test_wiring_must_name_every_bit():
    samples = model.draw(TT, 4, 1)
    with pytest.raises(SizingError, match="order"):
        model.log_gain(samples, TT, 16, wiring=(0, 0, 2, 3, 4))


# -----------------------------------------------------------------------------
# Hand figures
# -----------------------------------------------------------------------------

def test_spread_against_sum_of_squares():
    # four loop devices, then the input leg and the output legs at code 16
    loop = 8.2e-3 / 20 / 0.0574
    unit = 12e-3 / 2.5 / 0.047
    legs = calibration.BASE + 16
    by_hand = math.sqrt(4 * loop ** 2 + unit ** 2 / legs + unit ** 2 / legs)
    assert model.predict(TT, count=4000, seed=1).sigma_trim == pytest.approx(by_hand, rel=0.05)


def test_trim_without_mismatch_leaves_at_most_half_a_step():
    # a gain halfway between codes 10 and 11 in log
    halfway = 1 / math.sqrt(calibration.k(10) * calibration.k(11)) * (1 + 1e-6)
    exact = dataclasses.replace(TT, a_vt_n=1e-12, a_vt_p=1e-12,
                                gain_trim=halfway, gain=halfway)
    found = model.predict(exact, count=50, seed=2)
    largest_step = max(math.log(calibration.k(code + 1) / calibration.k(code))
                       for code in range(31))
    assert found.worst <= largest_step / 2
    assert found.worst > largest_step / 4


def test_unequal_loop_devices_by_hand():
    # OUT at a quarter of the area carries twice the sigma of the others
    small_out = dataclasses.replace(TT, quad_areas=(400.0, 400.0, 400.0, 100.0),
                                    a_vt_p=1e-12)
    loop = 8.2e-3 / 20 / 0.0574
    by_hand = math.sqrt(3 * loop ** 2 + (2 * loop) ** 2)
    assert model.predict(small_out, count=4000, seed=1).sigma_trim == pytest.approx(
        by_hand, rel=0.05)


def test_neighbour_step_beats_one_pass_alone():
    # the exchange between codes 15 and 16 is measured and, where it misses, undone
    one = model.predict(dataclasses.replace(TT, search=calibration.Search(neighbour=False)),
                        count=2000, seed=6)
    two = model.predict(TT, count=2000, seed=6)
    assert np.quantile(np.abs(two.residual), 1 - 1 / 80) < np.quantile(np.abs(one.residual),
                                                                        1 - 1 / 80)


def test_aim_past_unity_trades_cold_against_hot():
    # COLD's n U_T falls by 1.30 from 27 C and HOT's rises by 1.17, so an aim
    # of 1.05 leaves less at the cold corner and more at the hot one
    hot = dataclasses.replace(TT, name="hot", slope_quad=0.0672, slope_unit=0.055)
    unity = calibration.Search(weight=1.0)
    tails = {}
    for name, setting in (("cold", COLD), ("hot", hot)):
        for label, how in (("aimed", calibration.SEARCH), ("unity", unity)):
            found = model.predict(dataclasses.replace(setting, search=how), count=2000, seed=6)
            tails[name, label] = np.quantile(np.abs(found.residual), 1 - 1 / 80)
    assert tails["cold", "aimed"] < tails["cold", "unity"]
    assert tails["hot", "aimed"] > tails["hot", "unity"]


def test_kept_code_has_the_least_error_at_27_c():
    found = model.predict(TT, count=300, seed=8)
    samples = model.draw(TT, 300, 8)
    for index in range(0, 300, 37):
        sample = model.pick(samples, index)
        gains = {code: model.log_gain(sample, TT, code, trim=True)[0]
                 for code in calibration.CODES}
        assert found.trimmed[index] == pytest.approx(gains[int(found.codes[index])])


def test_cold_corner_returns_part_of_the_error():
    warm = model.predict(TT, count=2000, seed=3)
    cold = model.predict(COLD, count=2000, seed=3)
    assert np.std(cold.residual) > np.std(warm.residual)


def test_worst_residual_in_both_orders():
    found = model.Prediction("x", 0.01, np.array([16, 16]), np.array([0.004, -0.009]))
    assert found.worst == pytest.approx(0.009)
    found.residual = found.residual[::-1]
    assert found.worst == pytest.approx(0.009)


# -----------------------------------------------------------------------------
# Swapped trim lines
# -----------------------------------------------------------------------------

# Listed miss: code 16 drives the 1-unit segment, so the first pass clamps at
# code 31, and the neighbour step then measures code 30, whose swapped lines
# drive 15 units as code 15 would, 0.74 % from the aim. dac_bits is caught by
# trim_step instead.
@pytest.mark.xfail(reason="listed miss: the neighbour step lands the swapped MSB pair on "
                          "code 30 at 0.74 %", strict=True)
def test_swapped_msb_pair_fails_the_nominal_part():
    nominal = dataclasses.replace(TT, a_vt_n=1e-12, a_vt_p=1e-12)
    found = model.predict(nominal, count=10, seed=4, wiring=SWAP_MSB)
    assert set(found.codes) == {31}
    assert np.min(np.abs(found.residual)) * 100 > 10


# Listed miss: the search measures the codes it moves to, and a code with
# both or neither of TRIM[0] and TRIM[4] set drives the right segments, so the
# search often lands on one of them and the swap goes unseen.
@pytest.mark.xfail(reason="listed miss: the search recovers from the swapped MSB pair in "
                          "about two samples in five", strict=False)
def test_swapped_msb_pair_fails_nearly_every_sample():
    # a sample whose loop reads several sigma high can land near the right gain
    found = model.predict(TT, count=400, seed=4, wiring=SWAP_MSB)
    failing = np.abs(found.residual) * 100 > ROW
    assert failing.mean() > 0.9


def test_swapped_msb_pair_fails_at_the_nominal_gain():
    # a gain of 1.013, near the fast corners' 1.012, reads 10 % low at code 16
    # and 12 % high at the clamped code 31, so the search keeps code 17, 2 % high
    nominal = dataclasses.replace(TT, a_vt_n=1e-12, a_vt_p=1e-12, gain_trim=1.013, gain=1.013)
    found = model.predict(nominal, count=10, seed=4, wiring=SWAP_MSB)
    assert np.min(np.abs(found.residual)) * 100 > ROW


def test_swapped_low_pair_fails_only_some_samples():
    found = model.predict(COLD, count=400, seed=5, wiring=SWAP_LOW)
    failing = np.abs(found.residual) * 100 > ROW
    assert 0 < failing.sum() < len(failing)


# -----------------------------------------------------------------------------
# Against the hand sizing
# -----------------------------------------------------------------------------

@pytest.mark.ngspice
def test_predicted_spread_against_the_sizing(block):
    library, design = block
    corner = next(corner for corner in CORNERS if corner.name == "tt")
    setting = model.corner_setting(library, design, corner)
    _, rows = mismatch_budget(library, design)
    hand = next(total for name, total, *_ in rows if name == "tt")
    assert model.predict(setting, count=4000, seed=1).sigma_trim * 100 == pytest.approx(
        hand, rel=0.05)


@pytest.mark.ngspice
def test_gain_budget_against_the_model(block):
    # the hand figure adds the drift in full, so it lies above the model's
    # level, but not by a factor of 2
    library, design = block
    _, mismatch_rows = mismatch_budget(library, design)
    _, gain_rows = gain_budget(library, design, 1.5, mismatch_rows)
    _, rows = model_budget(library, design, gain_rows, ROW)
    for name, _, _, _, level, _, hand in rows:
        assert level * 0.95 <= hand <= 2 * level, name


# -----------------------------------------------------------------------------
# Weight of the search
# -----------------------------------------------------------------------------

RATIO_ROWS = [("tt", 2.0, 0.1, [], 1.0), ("ss_cold", 2.0, 0.5, [], 1.25),
              ("ss_hot", 2.0, 0.3, [], 0.70), ("ff_hot", 2.0, 0.3, [], 0.85)]


def test_balanced_weight_is_the_mean_of_the_extreme_ratios_in_either_order():
    # ss_hot lies outside the gain row, so its lower ratio is not counted
    assert balanced_weight(RATIO_ROWS) == pytest.approx(1.05)
    assert balanced_weight(RATIO_ROWS[::-1]) == pytest.approx(1.05)


def test_balanced_weight_needs_every_corner_of_the_gain_row():
    with pytest.raises(SizingError):
        balanced_weight(RATIO_ROWS[:3])


@pytest.mark.ngspice
def test_search_weight_against_the_hand_sizing(block):
    library, design = block
    _, rows = mismatch_budget(library, design)
    assert design.search == calibration.SEARCH
    assert balanced_weight(rows) == pytest.approx(calibration.SEARCH.weight, abs=0.005)


# -----------------------------------------------------------------------------
# Tail level of the gain row
# -----------------------------------------------------------------------------

def test_tail_level_of_a_uniform_draw():
    # 4000 evenly spread errors in 0 to 1: the level sits at 1 - 1/80, and the
    # bound 1.645 binomial sigmas (11.56 samples) further out
    errors = (np.arange(4000) + 0.5) / 4000
    level, bound = tail_level(errors)
    assert level == pytest.approx(1 - 1 / 80, abs=1e-3)
    assert bound == pytest.approx((3962 - 0.5) / 4000)


def test_tail_level_reads_magnitudes_in_any_order():
    errors = np.linspace(-2.0, 1.0, 801)
    forward = tail_level(errors)
    assert tail_level(errors[::-1]) == forward
    assert tail_level(-errors)[0] == pytest.approx(tail_level(-errors[::-1])[0])
    assert forward[0] > 1.9 and forward[1] > forward[0]


@pytest.mark.parametrize("errors", [[], [0.1, float("nan")], [[0.1, 0.2]], [0.2] * 10])
def test_tail_level_of_garbled_or_too_few_errors_fails(errors):
    with pytest.raises(SizingError):
        tail_level(errors)


@pytest.mark.ngspice
@pytest.mark.parametrize("corner", GAIN_CORNERS)
def test_model_tail_meets_the_gain_row(block, corner):
    library, design = block
    _, mismatch_rows = mismatch_budget(library, design)
    _, gain_rows = gain_budget(library, design, ROW, mismatch_rows)
    figures, _ = model_budget(library, design, gain_rows, ROW)
    found = next(figure for figure in figures if figure.corner == corner)
    assert found.met, f"{found.value:.3f} % against {ROW} %"


# -----------------------------------------------------------------------------
# Swapped trim lines at the block's corners
# -----------------------------------------------------------------------------

TRANSFER_ROW = 5.0      # %, the transfer row that the dac_bits fault must fail


def nominal_residuals(block, wiring):
    """Residual in % of the nominal block at every corner, without mismatch."""
    library, design = block
    found = {}
    for corner in CORNERS:
        setting = dataclasses.replace(model.corner_setting(library, design, corner),
                                      a_vt_n=1e-12, a_vt_p=1e-12)
        found[corner.name] = abs(model.predict(setting, count=1, seed=4,
                                               wiring=wiring).residual[0]) * 100
    return found


# Listed miss: the search moves from code 16, which drives one unit, to the
# clamped code 31 and then keeps code 17 beside code 16, about 2 % high, inside
# the transfer row, as design review G4 foresaw, so dac_bits is judged on trim_step.
@pytest.mark.ngspice
@pytest.mark.xfail(reason="listed miss: the swapped MSB pair escapes the transfer row at "
                          "every corner, code 17 reads about 2 % high", strict=False)
def test_swapped_msb_pair_fails_the_slow_and_typical_corners(block):
    found = nominal_residuals(block, SWAP_MSB)
    for name in ("tt", "ss_cold", "ss_hot"):
        assert found[name] > 2 * TRANSFER_ROW, name


# Listed miss: the search keeps code 17 at every corner, which reads 2.0 % to
# 2.4 % high, inside the transfer row.
@pytest.mark.ngspice
@pytest.mark.xfail(reason="listed miss: the swapped MSB pair escapes the transfer row at "
                          "every corner", strict=False)
def test_swapped_msb_pair_fails_at_every_corner(block):
    found = nominal_residuals(block, SWAP_MSB)
    assert min(found.values()) > TRANSFER_ROW


@pytest.mark.ngspice
def test_swapped_low_pair_stays_inside_the_transfer_row(block):
    # TRIM[0] and TRIM[1] move the gain by one unit at most, which the nominal
    # block never shows; this is why the fault swaps TRIM[4] and TRIM[0]
    found = nominal_residuals(block, SWAP_LOW)
    assert max(found.values()) < 1.0
