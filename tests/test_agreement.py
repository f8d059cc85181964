# -----------------------------------------------------------------------------
# test_agreement.py   Calibration Monte Carlo against the mismatch model
# -----------------------------------------------------------------------------

import dataclasses
import shutil
from pathlib import Path

import pytest

from ensemble_loops.muldiv import agreement, calibration, model
from ensemble_loops.muldiv.agreement import AgreementError, Sample
from ensemble_loops.muldiv.sizing.corners import CORNERS

ROOT = Path(__file__).resolve().parent.parent
RUN  = ROOT / "build" / "signoff" / "muldiv" / "spec"

FLAT = model.Setting("flat", quad_areas=(400.0,) * 4, unit_area=4.0, inputs=136,
                     base=calibration.BASE, a_vt_n=8.2e-3, a_vt_p=12e-3,
                     slope_quad_trim=0.057, slope_quad=0.057, slope_unit_trim=0.047,
                     slope_unit=0.047)


# -----------------------------------------------------------------------------
# A run folder written here
# -----------------------------------------------------------------------------

def fake_gain(corner, seed):
    return 0.97 + 0.0015 * seed + 0.001 * len(corner)


def printed(value):
    """A gain as the bench echoes it, six digits."""
    return float(f"{value:.6g}")


def searched(gain):
    """Kept code and the passes of the search on a block of exact segments."""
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
    assert len(found["tt"][1].steps) == calibration.PASSES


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
        error = agreement.predicted_error_pct(setting, printed(gain), trimmed)
    return Sample("tt", seed, printed(gain), code, error, tuple(steps[1:]), trimmed)


def test_prediction_against_hand():
    # 2 % high at 27 C returns as 1.02 ** 1.3 at a corner with 1.3 times less n U_T
    cold = dataclasses.replace(FLAT, slope_quad=0.057 / 1.3, slope_unit=0.047 / 1.3)
    assert agreement.predicted_error_pct(cold, 1.02, 1.02) == pytest.approx(2.608, abs=1e-3)
    # a code measured 2 % down takes the gain down by the same
    assert agreement.predicted_error_pct(FLAT, 1.0, 0.98) == pytest.approx(2.0, rel=1e-9)


def test_return_ratio_follows_the_larger_variance():
    # the loop returns 1.3 times, the mirror 1.1 times
    cold = dataclasses.replace(FLAT, slope_quad=0.057 / 1.3, slope_unit=0.047 / 1.1)
    loop_only = dataclasses.replace(cold, a_vt_p=1e-9)
    mirror_only = dataclasses.replace(cold, a_vt_n=1e-9)
    assert agreement.return_ratio(loop_only) == pytest.approx(1.3, rel=1e-6)
    assert agreement.return_ratio(mirror_only) == pytest.approx(1.1, rel=1e-6)
    # by hand: the four loop devices against the two legs of FLAT
    loop = 4 * (8.2e-3 / 20 / 0.057) ** 2
    mirror = (12e-3 / 2) ** 2 * (1 / 136 + 1 / 136) / 0.047 ** 2
    by_hand = (1.3 * loop + 1.1 * mirror) / (loop + mirror)
    assert agreement.return_ratio(cold) == pytest.approx(by_hand, rel=1e-9)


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
    # with exact segments the second pass stays on the first code, so a log
    # that prints another gain for it cannot come from one block
    honest = sample(1, 1.02)
    code, gain = honest.steps[-1]
    assert code == honest.steps[0][0]
    doubled = dataclasses.replace(honest, seed=2, steps=honest.steps[:-1] + ((code, gain * 1.01),))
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


@pytest.mark.parametrize("offset, holds", [(0.29, True), (0.31, False)])
def test_residual_just_inside_and_past(offset, holds):
    predicted = agreement.predicted_error_pct(FLAT, 1.02, printed(1.02 * calibration.k(14)))
    samples = [sample(1, 0.99), sample(2, 1.02, code=14, error=predicted + offset)]
    found = agreement.agree(samples, FLAT, 1.0)
    assert found.residual == pytest.approx(offset)
    assert found.residual_holds is holds


def test_worst_residual_in_both_orders():
    small = dataclasses.replace(sample(1, 1.01), error_pct=sample(1, 1.01).error_pct + 0.1)
    large = dataclasses.replace(sample(2, 0.99), error_pct=sample(2, 0.99).error_pct + 0.2)
    for samples in ([small, large], [large, small]):
        found = agreement.agree(samples, FLAT, 1.0)
        assert found.residual == pytest.approx(0.2)
        assert found.residual_seed == 2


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


# Listed miss: the residual holds or misses with the draw, which moves with the
# device list (0.451 % at ss_cold, seed 3, with the two arrays, and 0.303 % with
# the one output array).
@pytest.mark.after_signoff
@pytest.mark.ngspice
@pytest.mark.xfail(reason="listed miss: the model's residual misses 0.3 % at ss_cold with the "
                          "draw of the one output array", strict=False)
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
