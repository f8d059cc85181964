# -----------------------------------------------------------------------------
# test_trim_step.py   Trim step figure, its limit and the swapped MSB pair
# -----------------------------------------------------------------------------

import dataclasses
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from ensemble_loops.flow.spice_run import SizingError
from ensemble_loops.muldiv import calibration, model
from ensemble_loops.muldiv.calibration import BITS, CODES, MID_CODE, k, step_error
from ensemble_loops.muldiv.sizing import study
from ensemble_loops.muldiv.sizing.corners import CORNERS

ROOT = Path(__file__).resolve().parent.parent


def row_limit():
    config = tomllib.loads((ROOT / "signoff" / "muldiv.toml").read_text())
    row = next(spec for spec in config["spec"] if spec["name"] == "trim_step")
    return row["max"]


LIMIT    = row_limit()           # %, the row trim_step
BASES    = range(100, 201)       # base legs that the margin study may take
SWAP_MSB = (4, 1, 2, 3, 0)       # TRIM[4] and TRIM[0] swapped
RARE     = 1 / 1000              # of parts, the level that sets the limit

# a tt-like setting without the kit's curves; the nominal figure needs no slope
TT = model.Setting("tt", quad_areas=(400.0,) * 4, unit_area=4.0, inputs=calibration.BASE + 16,
                   base=calibration.BASE, a_vt_n=8.2e-3, a_vt_p=12e-3, slope_quad_trim=0.0574,
                   slope_quad=0.0574, slope_unit_trim=0.053, slope_unit=0.053)


def ladder(errors=(), base=calibration.BASE):
    """Gains of exact segments, each code in errors moved by that many % in log."""
    moved = dict(errors)
    return {code: 1.02 * k(code, base) * math.exp(moved.get(code, 0.0) / 100)
            for code in CODES}


# -----------------------------------------------------------------------------
# Figure
# -----------------------------------------------------------------------------

def test_exact_segments_read_zero():
    assert step_error(ladder())[0] == pytest.approx(0.0, abs=1e-9)


def test_planted_error_on_both_sides_of_the_limit():
    assert step_error(ladder({5: LIMIT * 1.001}))[0] > LIMIT
    assert step_error(ladder({5: -LIMIT * 1.001}))[0] > LIMIT
    assert step_error(ladder({5: LIMIT * 0.999}))[0] < LIMIT


def test_code_16_moves_every_other_code():
    figure, code = step_error(ladder({MID_CODE: 1.5}))
    assert figure == pytest.approx(1.5)
    assert code != MID_CODE


@pytest.mark.parametrize("errors, code", [({3: 1.0, 27: -2.0}, 27), ({3: -2.0, 27: 1.0}, 3)])
def test_worst_in_both_orders(errors, code):
    assert step_error(ladder(errors)) == (pytest.approx(2.0), code)


def test_base_leg_sets_the_scale():
    assert step_error(ladder(base=100), base=100)[0] == pytest.approx(0.0, abs=1e-9)
    assert step_error(ladder(base=100), base=200)[0] > 1.0


@pytest.mark.parametrize("change", [
    lambda gains: gains.pop(7),
    lambda gains: gains.pop(MID_CODE),
    lambda gains: gains.update({32: 1.0}),
    lambda gains: gains.update({True: gains.pop(1)}),
    lambda gains: gains.update({7: 0.0}),
    lambda gains: gains.update({7: -1.0}),
    lambda gains: gains.update({7: float("nan")}),
    lambda gains: gains.update({7: "1.0"}),
    lambda gains: gains.update({MID_CODE: None}),
])
def test_missing_or_garbled_gains_fail(change):
    gains = ladder()
    change(gains)
    with pytest.raises(SizingError):
        step_error(gains)


def test_gains_must_be_a_mapping_of_codes():
    with pytest.raises(SizingError):
        step_error([ladder()[code] for code in CODES])


# -----------------------------------------------------------------------------
# Mismatch model
# -----------------------------------------------------------------------------

def nominal(setting):
    """One part of the setting without mismatch."""
    return model.Samples(quad=np.zeros((1, 4)), inputs=np.zeros((1, setting.inputs)),
                         base=np.zeros((1, setting.base)),
                         segments=[np.zeros((1, bit)) for bit in BITS])


def part_figures(setting, samples, wiring=None):
    """The row's figure of every part of a draw, in %."""
    logs = np.array([model.log_gain(samples, setting, code, wiring, trim=True)
                     for code in CODES])
    return np.array([step_error({code: math.exp(logs[code, index]) for code in CODES},
                                setting.base)[0] for index in range(logs.shape[1])])


@pytest.mark.parametrize("base", BASES)
def test_swapped_msb_pair_lies_far_past_the_limit(base):
    # code 1 drives the 16-unit segment and code 16 one unit, about
    # 2 ln((base + 16) / (base + 1)) apart, 14 % at a base leg of 200 units
    setting = dataclasses.replace(TT, base=base, inputs=base + 16)
    assert part_figures(setting, nominal(setting))[0] == pytest.approx(0.0, abs=1e-9)
    assert part_figures(setting, nominal(setting), SWAP_MSB)[0] > 3 * LIMIT


def test_figure_against_the_exchanged_units():
    # code 15 against code 16 exchanges 31 units, so the model's spread of
    # that one step is sqrt(31) sigma_unit / (base + 16) by hand
    setting = dataclasses.replace(TT, base=100, inputs=116)
    samples = model.draw(setting, 4000, 3)
    step = (model.log_gain(samples, setting, 15, trim=True)
            - model.log_gain(samples, setting, MID_CODE, trim=True) - math.log(k(15, 100)))
    unit = setting.a_vt_p / math.sqrt(setting.unit_area) / setting.slope_unit_trim
    assert np.std(step) == pytest.approx(math.sqrt(31) * unit / 116, rel=0.05)


@pytest.mark.ngspice
def test_segment_mismatch_leaves_room_under_the_limit(block):
    # twice the level that one part in 1000 exceeds, at every base leg, for
    # the block's unit and for the larger unit of the margin study
    library, design = block
    tt = next(corner for corner in CORNERS if corner.name == "tt")
    for unit in (design.unit, study.LARGE_UNIT):
        setting = model.corner_setting(library, dataclasses.replace(design, unit=unit), tt)
        for base in range(BASES.start, BASES.stop, 10):
            sized = dataclasses.replace(setting, base=base)
            samples = model.draw(sized, model.SAMPLES, model.SEED)
            level = np.quantile(part_figures(sized, samples), 1 - RARE)
            assert 2 * level <= LIMIT, (unit.name, base, level)
