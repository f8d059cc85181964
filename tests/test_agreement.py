# -----------------------------------------------------------------------------
# test_agreement.py   Calibration Monte Carlo against the mismatch model
# -----------------------------------------------------------------------------

import dataclasses
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from ensemble_loops.flow.spice_run import SizingError
from ensemble_loops.muldiv import agreement, calibration, model
from ensemble_loops.muldiv.agreement import AgreementError, Sample
from ensemble_loops.muldiv.sizing.corners import CORNERS

ROOT = Path(__file__).resolve().parent.parent
RUN  = ROOT / "build" / "signoff" / "muldiv" / "spec"

FLAT = model.Setting("flat", quad_areas=(400.0,) * 4, unit_area=4.0, inputs=136,
                     base=calibration.BASE, a_vt_n=8.2e-3, a_vt_p=12e-3,
                     slope_quad_trim=0.057, slope_quad=0.057, slope_unit_trim=0.047,
                     slope_unit=0.047)

# the loop returns 1.3 times and the mirror 1.1 times
COLD = dataclasses.replace(FLAT, name="cold", slope_quad=0.057 / 1.3, slope_unit=0.047 / 1.1)


# -----------------------------------------------------------------------------
# A run folder written here
# -----------------------------------------------------------------------------

def fake_gain(corner, seed):
    return 0.97 + 0.0015 * seed + 0.001 * len(corner)


def printed(value):
    """A gain as the bench echoes it, six digits."""
    return float(f"{value:.6g}")


def searched(gain):
    """Kept code and the steps of the search on a block of exact segments."""
    return calibration.search(lambda code: printed(gain * calibration.k(code)))


def log_text(gain, error):
    code, steps = searched(gain)
    lines = [f"gain_untrimmed = {printed(gain):.6g}"]
    for index, (step_code, step_gain) in enumerate(steps[1:], start=1):
        lines += [f"code_{index} = {step_code}", f"gain_{index} = {step_gain:.6g}"]
    lines += [f"code = {code}", f"gain_trimmed = {dict(steps)[code]:.6g}",
              f"gain_error_pct = {error:.6g}"]
    return "\n".join(lines) + "\n"


def write_run(folder, corners=("tt", "ss_cold"), count=3):
    lines = ["row,where,value,unit,netlist"]
    for corner in corners:
        for seed in range(1, count + 1):
            gain = fake_gain(corner, seed)
            code, _ = searched(gain)
            error = abs(gain * calibration.k(code) - 1) * 100
            run = folder / "calibration" / f"{corner}_sample_{seed}"
            run.mkdir(parents=True)
            (run / "run.sp").write_text(f"* calibration\n.option seed={seed} \n.temp 27\n")
            (run / "run.log").write_text(log_text(gain, error))
            lines.append(f"gain_error,{corner} sample {seed},{error:.6g},%,schematic")
    lines.append("supply_current,tt,5.0,uA,schematic")
    (folder / "values.csv").write_text("\n".join(lines) + "\n")
    return folder


def read(folder, corners=("tt", "ss_cold"), count=3):
    return agreement.read_run(folder, corners, count)


def test_reads_every_sample(tmp_path):
    found = read(write_run(tmp_path))
    assert [sample.seed for sample in found["ss_cold"]] == [1, 2, 3]
    assert found["tt"][1].gain_untrimmed == pytest.approx(fake_gain("tt", 2), rel=1e-5)
    assert found["tt"][1].code == searched(fake_gain("tt", 2))[0]
    assert len(found["tt"][1].steps) == calibration.SEARCH.steps


def test_missing_table_fails(tmp_path):
    (write_run(tmp_path) / "values.csv").unlink()
    with pytest.raises(AgreementError, match="missing"):
        read(tmp_path)


def test_sample_missing_from_the_table_fails(tmp_path):
    table = write_run(tmp_path) / "values.csv"
    table.write_text(table.read_text().replace("gain_error,ss_cold sample 2,", "x,y,"))
    with pytest.raises(AgreementError, match="ss_cold sample 2"):
        read(tmp_path)


def test_deleted_run_fails(tmp_path):
    shutil.rmtree(write_run(tmp_path) / "calibration" / "tt_sample_3")
    with pytest.raises(AgreementError, match="missing"):
        read(tmp_path)


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


TT_CODE = searched(fake_gain("tt", 1))[0]

# run, file, text, its replacement, what the error says
GARBLED = [
    ("ss_cold_sample_1", "run.log", "code = ", "code = x", "not a number"),
    ("tt_sample_1", "run.log", "gain_error_pct", "code = 3\ngain_error_pct", "2 times"),
    ("tt_sample_2", "run.sp", "seed=2", "seed=7", "seed 7"),
    ("tt_sample_1", "run.log", "gain_error_pct = ", "gain_error_pct = 1", "differs"),
    ("tt_sample_1", "run.log", f"code = {TT_CODE}\n", "code = 32\n", "code 32"),
    ("tt_sample_3", "run.log", "gain_untrimmed = ", "gain_untrimmed = -", "not positive"),
    ("tt_sample_2", "run.log", "code_2 = ", "code_2 = 40", "code 40"),
    ("tt_sample_2", "run.log", "gain_1 = ", "gain_1 = -", "gain_1"),
    ("tt_sample_3", "run.log", "gain_trimmed = ", "gain_trimmed = x", "not a number"),
    ("ss_cold_sample_2", "run.log", "code_1 = ", "kode_1 = ", "0 times"),
]


@pytest.mark.parametrize("run, name, old, new, says", GARBLED)
def test_garbled_run_fails(tmp_path, run, name, old, new, says):
    edit(write_run(tmp_path) / "calibration" / run / name, old, new)
    with pytest.raises(AgreementError, match=says):
        read(tmp_path)


def test_sample_outside_the_run_fails(tmp_path):
    write_run(tmp_path, count=4)
    with pytest.raises(AgreementError, match="outside"):
        read(tmp_path, count=3)


# -----------------------------------------------------------------------------
# The three agreements
# -----------------------------------------------------------------------------

def sample(seed, gain, code=None, error=None, setting=FLAT):
    kept, steps = searched(gain)
    code = kept if code is None else code
    trimmed = printed(gain * calibration.k(code))
    if error is None:
        error = agreement.predicted_error_pct(setting, printed(gain), trimmed, code)
    return Sample("tt", seed, printed(gain), code, error, tuple(steps[1:]), trimmed)


def test_prediction_against_hand():
    # 2 % high at 27 C returns as 1.02 ** 1.3 at a corner with 1.3 times less n U_T
    cold = dataclasses.replace(FLAT, slope_quad=0.057 / 1.3, slope_unit=0.047 / 1.3)
    assert agreement.predicted_error_pct(cold, 1.02, 1.02, 16) == pytest.approx(2.608, abs=1e-3)
    # a code measured 2 % down takes the gain down by the same
    assert agreement.predicted_error_pct(FLAT, 1.0, 0.98, 16) == pytest.approx(2.0, rel=1e-9)


def test_exchanged_segments_return_by_the_unit_ratio():
    # loop alone at code 16, 3 % over a nominal 1.01 and returning 1.3 times;
    # with a base leg of 120, code 12 reads 2 % over k(12) = 132/136, which
    # returns 1.1 times:
    # 1.005 * 132/136 * (1.03/1.01) ** 1.3 * 1.02 ** 1.1 = 1.022661
    setting = dataclasses.replace(COLD, a_vt_p=1e-9, base=120, gain_trim=1.01, gain=1.005)
    trimmed = 1.03 * 132 / 136 * 1.02
    assert agreement.predicted_error_pct(setting, 1.03, trimmed, 12) == pytest.approx(
        2.2661, abs=1e-3)


@pytest.mark.parametrize("gain_untrimmed, gain_trimmed, code", [
    (0.0, 1.0, 16), (1.0, -1.0, 16), (float("nan"), 1.0, 16), (1.0, "1.0", 16),
    (True, 1.0, 16), (1.0, 1.0, 32), (1.0, 1.0, -1)])
def test_garbled_prediction_input_fails(gain_untrimmed, gain_trimmed, code):
    with pytest.raises(SizingError):
        agreement.predicted_error_pct(COLD, gain_untrimmed, gain_trimmed, code)


def test_return_ratio_follows_the_larger_variance():
    loop_only = dataclasses.replace(COLD, a_vt_p=1e-9)
    mirror_only = dataclasses.replace(COLD, a_vt_n=1e-9)
    assert agreement.return_ratio(loop_only) == pytest.approx(1.3, rel=1e-6)
    assert agreement.return_ratio(mirror_only) == pytest.approx(1.1, rel=1e-6)
    # by hand: the four loop devices against the two legs of FLAT
    loop = 4 * (8.2e-3 / 20 / 0.057) ** 2
    mirror = (12e-3 / 2) ** 2 * (1 / 136 + 1 / (calibration.BASE + 16)) / 0.047 ** 2
    by_hand = (1.3 * loop + 1.1 * mirror) / (loop + mirror)
    assert agreement.return_ratio(COLD) == pytest.approx(by_hand, rel=1e-9)


def test_split_scatter_by_hand():
    loop = 4 * (8.2e-3 / 20 / 0.057) ** 2
    mirror = (12e-3 / 2) ** 2 * (1 / 136 + 1 / (calibration.BASE + 16)) / 0.047 ** 2
    by_hand = 0.2 * (loop * mirror / (loop + mirror)) ** 0.5 * 100
    assert agreement.split_scatter(COLD) == pytest.approx(by_hand, rel=1e-9)
    assert agreement.split_scatter(FLAT) == 0.0


def test_expected_worst_against_hand_and_draw():
    # one sample: the mean of a half-normal, sigma sqrt(2 / pi)
    assert agreement.expected_worst(0.1, 1) == pytest.approx(0.1 * (2 / math.pi) ** 0.5,
                                                             rel=1e-6)
    draw = np.random.default_rng(1).normal(0.0, 0.1, (20000, 40))
    assert agreement.expected_worst(0.1, 40) == pytest.approx(
        np.abs(draw).max(axis=1).mean(), rel=0.01)
    assert agreement.expected_worst(0.0, 40) == 0.0


@pytest.mark.parametrize("sigma, count", [(-0.1, 40), (float("nan"), 40), (0.1, 0),
                                          (0.1, 2.5)])
def test_garbled_expected_worst_fails(sigma, count):
    with pytest.raises(AgreementError):
        agreement.expected_worst(sigma, count)


# -----------------------------------------------------------------------------
# The prediction against the model's own gain at the corner
# -----------------------------------------------------------------------------

def against_model(setting, count=2000, seed=3):
    """Model's ln G at the corner less the prediction from its gains at 27 C, every sample."""
    found = model.predict(setting, count=count, seed=seed)
    untrimmed = np.exp(model.log_gain(model.draw(setting, count, seed), setting, 16, trim=True))
    predicted = [agreement.predicted_log_gain(setting, float(gain), float(math.exp(trimmed)),
                                              int(code))
                 for gain, trimmed, code in zip(untrimmed, found.trimmed, found.codes)]
    return found.residual - np.array(predicted)


def test_loop_alone_is_predicted_exactly():
    assert np.max(np.abs(against_model(dataclasses.replace(COLD, a_vt_p=1e-9)))) < 1e-6


def test_mirror_alone_is_predicted_to_its_second_order():
    # the exchanged segments return 1.1 times, not 1.3 or 1; what is left is the
    # square of a unit's offset in each leg
    assert np.max(np.abs(against_model(dataclasses.replace(COLD, a_vt_n=1e-9)))) * 100 < 0.1


def test_loop_and_mirror_scatter_by_their_split():
    scatter = np.std(against_model(COLD, count=4000)) * 100
    assert scatter == pytest.approx(agreement.split_scatter(COLD), rel=0.05)


def test_a_wrong_code_is_a_miss():
    samples = [sample(1, 1.02), sample(2, 0.98), sample(3, 1.0, code=17)]
    found = agreement.agree(samples, FLAT, 1.0)
    assert found.code_misses == [(3, 17, 16)]
    assert not found.codes_hold


def test_a_pass_the_search_would_not_take_is_a_miss():
    # the bench moved to a code that the relation does not give for its gain
    honest = sample(1, 1.02)
    moved = dataclasses.replace(honest, seed=2, steps=((honest.steps[0][0] + 1,
                                                         honest.steps[0][1]),) + honest.steps[1:])
    found = agreement.agree([honest, moved], FLAT, 1.0)
    assert [miss[0] for miss in found.code_misses] == [2]


def test_two_gains_for_one_code_are_a_miss():
    # at unit gain the first pass stays on code 16, so a log that prints
    # another gain for it than the untrimmed one cannot come from one block
    honest = sample(1, 1.0)
    code, gain = honest.steps[0]
    assert code == calibration.MID_CODE
    doubled = dataclasses.replace(honest, seed=2, steps=((code, gain * 1.01),) + honest.steps[1:])
    found = agreement.agree([honest, doubled], FLAT, 1.0)
    assert [miss[0] for miss in found.code_misses] == [2]


def spread_of(ratio):
    samples = [sample(1, 0.98), sample(2, 1.02)]
    sigma = agreement.agree(samples, FLAT, 1.0).sigma
    return agreement.agree(samples, FLAT, sigma / ratio)


@pytest.mark.parametrize("ratio, holds", [(1.29, True), (1.31, False),
                                          (1 / 1.29, True), (1 / 1.31, False)])
def test_spread_just_inside_and_past_the_factor(ratio, holds):
    found = spread_of(ratio)
    assert found.ratio == pytest.approx(ratio)
    assert found.spread_holds is holds


@pytest.mark.parametrize("setting", [FLAT, COLD])
@pytest.mark.parametrize("offset, holds", [(0.29, True), (0.31, False)])
def test_residual_just_inside_and_past(setting, offset, holds):
    # code 14 reads 1 % over k(14), so the exchanged segments count
    trimmed = printed(1.02 * calibration.k(14) * 1.01)
    predicted = agreement.predicted_error_pct(setting, 1.02, trimmed, 14)
    measured = dataclasses.replace(sample(2, 1.02, code=14, setting=setting),
                                   gain_trimmed=trimmed, error_pct=predicted + offset)
    samples = [sample(1, 0.99, setting=setting), measured]
    found = agreement.agree(samples, setting, 1.0)
    assert found.residual == pytest.approx(offset)
    assert found.residual_holds is holds


@pytest.mark.parametrize("setting", [FLAT, COLD])
def test_worst_residual_in_both_orders(setting):
    small = sample(1, 1.01, setting=setting)
    small = dataclasses.replace(small, error_pct=small.error_pct + 0.1)
    large = sample(2, 0.99, setting=setting)
    large = dataclasses.replace(large, error_pct=large.error_pct + 0.2)
    for samples in ([small, large], [large, small]):
        found = agreement.agree(samples, setting, 1.0)
        assert found.residual == pytest.approx(0.2)
        assert found.residual_seed == 2


def test_agreement_carries_the_split_alone():
    samples = [sample(seed, 0.98 + 0.01 * seed, setting=COLD) for seed in range(1, 5)]
    found = agreement.agree(samples, COLD, 1.0)
    assert found.split_worst == pytest.approx(
        agreement.expected_worst(agreement.split_scatter(COLD), 4))
    assert agreement.agree(samples, FLAT, 1.0).split_worst == 0.0


def test_one_sample_gives_no_spread():
    with pytest.raises(AgreementError, match="spread"):
        agreement.agree([sample(1, 1.0)], FLAT, 1.0)


@pytest.mark.parametrize("sigma", [0.0, -1.0, float("nan")])
def test_garbled_model_sigma_fails(sigma):
    with pytest.raises(AgreementError, match="model sigma"):
        agreement.agree([sample(1, 1.0), sample(2, 1.01)], FLAT, sigma)


# -----------------------------------------------------------------------------
# After the sign-off run
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def agreements(block):
    library, design = block
    samples = agreement.read_run(RUN)
    found = {}
    for corner in CORNERS:
        if corner.name in agreement.CORNERS:
            setting = model.corner_setting(library, design, corner)
            found[corner.name] = agreement.agree(samples[corner.name], setting,
                                                 agreement.model_sigma(setting))
    print("\n" + agreement.report(found.values()))
    return found


@pytest.mark.after_signoff
@pytest.mark.ngspice
def test_codes_follow_the_relation(agreements):
    for name, found in agreements.items():
        assert found.codes_hold, (name, found.code_misses)


@pytest.mark.after_signoff
@pytest.mark.ngspice
def test_spread_within_the_factor(agreements):
    for name, found in agreements.items():
        assert found.spread_holds, (name, found.ratio)


# The residual missed with some draws (0.451 % at ss_cold, seed 3, with the two
# arrays, and 0.303 % with the one output array) until the exchanged segments
# returned by the unit's ratio. No gain at 27 C reads how a sample's mismatch
# splits between the loop and the mirror, and that split alone leaves the worst
# of 40 samples near 0.23 % at ss_cold (the report's last column), so a later
# draw may still miss.
@pytest.mark.after_signoff
@pytest.mark.ngspice
def test_residual_within_limit(agreements):
    for name, found in agreements.items():
        assert found.residual_holds, (name, found.residual, found.residual_seed)


@pytest.mark.after_signoff
def test_a_sample_deleted_from_a_copy_fails(tmp_path):
    copy = tmp_path / "spec"
    copy.mkdir()
    shutil.copy(RUN / "values.csv", copy)
    for run in (RUN / "calibration").iterdir():
        for name in ("run.sp", "run.log"):
            (copy / "calibration" / run.name).mkdir(parents=True, exist_ok=True)
            shutil.copy(run / name, copy / "calibration" / run.name)
    agreement.read_run(copy)
    shutil.rmtree(copy / "calibration" / "ss_cold_sample_17")
    with pytest.raises(AgreementError, match="ss_cold_sample_17"):
        agreement.read_run(copy)
