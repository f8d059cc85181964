# -----------------------------------------------------------------------------
# test_calibration.py   Trim code relation, in Python and in ngspice
# -----------------------------------------------------------------------------

import math
import re
from pathlib import Path
from string import Template

import pytest

from ensemble_loops.flow.spice_run import SizingError, run_ngspice
from ensemble_loops.muldiv import calibration
from ensemble_loops.muldiv.calibration import (BASE, BITS, SEARCH, Search, aim, code_for, k,
                                               next_code, search)

ROOT     = Path(__file__).resolve().parent.parent
SCRIPT   = ROOT / "benches" / "calibration.spice"
TEMPLATE = ROOT / "tests" / "cases" / "calibration_relation.spice"

LOW_END  = 1 / k(31)        # smallest gain that code 31 trims
HIGH_END = 1 / k(0)         # largest gain that code 0 trims


def halfway(code, weight=1.0):
    """Gain at which codes code and code + 1 miss the aim by the same amount in log."""
    return (k(code) * k(code + 1)) ** (-0.5 / weight)


def plain(gain, base=BASE):
    return code_for(gain, base, weight=1.0)


GAINS = [1.0, 1.05, 0.95, 1.1, 0.9, LOW_END, HIGH_END,
         LOW_END / 1.001, HIGH_END * 1.001, 0.5, 2.0,
         halfway(15) * 1.0001, halfway(15) / 1.0001]

# -----------------------------------------------------------------------------
# Relation in Python
# -----------------------------------------------------------------------------


def test_unit_gain_keeps_code_16():
    assert code_for(1.0) == 16
    assert plain(1.0) == 16


def test_clamps_just_past_each_end():
    assert plain(LOW_END) == 31
    assert plain(LOW_END / 1.001) == 31
    assert plain(HIGH_END) == 0
    assert plain(HIGH_END * 1.001) == 0


def test_nearest_in_log_on_both_sides_of_halfway():
    assert plain(halfway(15) * 1.0001) == 15
    assert plain(halfway(15) / 1.0001) == 16


def test_weight_moves_halfway_on_both_sides():
    # aimed past unity, the gain that splits codes 15 and 16 lies nearer unity
    weighted = halfway(15, SEARCH.weight)
    assert 1 < weighted < halfway(15)
    assert code_for(weighted * 1.0001) == 15
    assert code_for(weighted / 1.0001) == 16
    assert plain(weighted * 1.0001) == 16


def test_aim_lies_past_unity_by_the_weight():
    assert aim(1.0) == 0.0
    assert aim(1.04) == pytest.approx(-(SEARCH.weight - 1) * math.log(1.04))
    assert aim(0.96) > 0 > aim(1.04)
    assert aim(1.04, weight=1.0) == 0.0


def test_bits_of_a_code():
    assert calibration.bits(16) == (0, 0, 0, 0, 1)
    assert calibration.bits(1) == (1, 0, 0, 0, 0)
    assert calibration.bits(31) == (1, 1, 1, 1, 1)


@pytest.mark.parametrize("code", [-1, 32, 1.5])
def test_codes_outside_the_range_fail(code):
    with pytest.raises(SizingError):
        k(code)
    with pytest.raises(SizingError):
        calibration.bits(code)


@pytest.mark.parametrize("gain", [0.0, -1.0, float("nan"), float("inf"), "1.0", None, True])
def test_bad_gains_fail(gain):
    with pytest.raises(SizingError):
        code_for(gain)
    with pytest.raises(SizingError):
        search(lambda code: 1.05 if code == 16 else gain)


# -----------------------------------------------------------------------------
# Search of several passes
# -----------------------------------------------------------------------------

def planted(gain, errors=(0, 0, 0, 0, 0), base=BASE):
    """Gain at 27 C of a block whose segments carry relative errors."""
    def measure(code):
        units = base + sum(bit * (1 + error) for bit, error, on
                           in zip(BITS, errors, calibration.bits(code)) if on)
        return gain * units / (base + 16)
    return measure


def test_first_pass_is_the_relation_from_code_16():
    for gain in GAINS:
        assert next_code(16, gain, target=aim(gain)) == code_for(gain)
        assert next_code(16, gain) == plain(gain)


def test_exact_segments_keep_the_first_code():
    # the neighbour, on the side of the aim, lies a step further off
    code, steps = search(planted(1.03))
    assert code == code_for(1.03)
    assert [step[0] for step in steps] == [16, code, code - 1]


def test_neighbour_step_removes_the_exchanged_segments():
    # a 16-unit segment 5 % strong makes code 16 read high, so the first pass
    # lands a code low; the neighbour step measures the code above and keeps it
    measure = planted(1.012, errors=(0, 0, 0, 0, 0.05), base=100)
    code, steps = search(measure, base=100)
    assert code_for(measure(16), base=100) == 14
    assert [step[0] for step in steps] == [16, 14, 15]
    assert code == 15
    assert search(measure, base=100, how=Search(neighbour=False))[0] == 14
    target = aim(measure(16))
    assert abs(math.log(measure(15)) - target) < abs(math.log(measure(14)) - target)


def test_second_pass_without_the_neighbour_step_also_moves_back():
    measure = planted(1.012, errors=(0, 0, 0, 0, 0.05), base=100)
    code, steps = search(measure, base=100, how=Search(passes=2, neighbour=False))
    assert [step[0] for step in steps] == [16, 14, 15]
    assert code == 15


@pytest.mark.parametrize("start, step", [(1.2, 0), (0.85, 31)])
def test_neighbour_step_clamps_at_each_end(start, step):
    # a gain past the span sends the first pass to an end code, and the
    # neighbour past that end is the end code itself
    code, steps = search(planted(start))
    assert [entry[0] for entry in steps] == [16, step, step]
    assert code == step


def test_a_tie_keeps_the_first_code_measured():
    gains = {16: 1.0 / 1.004, 20: 1.004}
    code, steps = search(lambda code: gains.get(code, 1.004), base=100,
                         how=Search(weight=1.0, neighbour=False))
    assert steps[0] == (16, gains[16])
    assert code == 16


@pytest.mark.parametrize("change", [{"passes": 0}, {"passes": -1}, {"passes": 1.5},
                                    {"passes": None}, {"passes": True}, {"weight": 0.4},
                                    {"weight": 2.5}, {"weight": float("nan")},
                                    {"weight": "1.05"}, {"neighbour": 1}])
def test_bad_search_settings_fail(change):
    with pytest.raises(SizingError):
        Search(**change)


def test_search_must_be_a_search():
    with pytest.raises(SizingError):
        search(planted(1.0), how=2)


# -----------------------------------------------------------------------------
# Same search in the bench script
# -----------------------------------------------------------------------------

def script_setting(name):
    match = re.search(rf"^set {name} = ([0-9.]+)$", SCRIPT.read_text(), re.MULTILINE)
    assert match, f"the script sets no {name}"
    return float(match.group(1))


def test_script_uses_the_sized_search():
    assert script_setting("base") == BASE
    assert script_setting("passes") == SEARCH.passes
    assert script_setting("weight") == SEARCH.weight
    assert SEARCH.neighbour


def script_run(tmp_path, gain, errors=(0, 0, 0, 0, 0), temp=-40, base=BASE):
    deck = Template(TEMPLATE.read_text()).substitute(
        gain=f"{gain:.12g}", temp=temp, script=SCRIPT, base=base,
        **{f"error{index}": f"{error:.12g}" for index, error in enumerate(errors)})
    log = run_ngspice(deck, tmp_path, "ngspice.log")
    text = log.read_text()
    names = ["gain_untrimmed", "code", "gain_trimmed", "temp_after", "diode"]
    names += [f"{kind}_{index}" for index in range(1, SEARCH.steps + 1)
              for kind in ("code", "gain")]
    found = {}
    for name in names:
        match = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        assert len(match) == 1, f"{name} printed {len(match)} times"
        found[name] = float(match[0])
    match = re.search(r"^bits = (\d) (\d) (\d) (\d) (\d)$", text, re.MULTILINE)
    assert match, "bits missing from the log"
    found["bits"] = tuple(int(bit) for bit in reversed(match.groups()))
    return found


CASES = [(gain, (0, 0, 0, 0, 0)) for gain in GAINS] + [
    (halfway(15) * 1.0001, (0, 0, 0, 0, -0.0696)),
    (halfway(15) / 1.0001, (0.02, -0.01, 0.015, 0.03, 0.05)),
    (1.02, (0.3, -0.2, 0.1, 0.05, -0.04)),
    (0.97, (-0.3, 0.2, -0.1, -0.05, 0.04)),
]


@pytest.mark.ngspice
@pytest.mark.parametrize("gain, errors", CASES)
def test_script_and_python_agree(tmp_path, gain, errors):
    found = script_run(tmp_path, gain, errors)
    measure = planted(gain, errors)

    # echo prints six digits, and the script searches on what it prints
    printed = {16: found["gain_untrimmed"]}
    for index in range(1, SEARCH.steps + 1):
        printed[int(found[f"code_{index}"])] = found[f"gain_{index}"]
    for code, value in printed.items():
        assert value == pytest.approx(measure(code), rel=1e-5)
    code, steps = search(lambda code: printed[code])
    assert [step[0] for step in steps[1:]] == [int(found[f"code_{index}"])
                                                for index in range(1, SEARCH.steps + 1)]
    assert found["code"] == code
    assert found["gain_trimmed"] == printed[code]
    assert found["bits"] == calibration.bits(code)


@pytest.mark.ngspice
def test_script_trims_at_27_c_and_restores_the_corner(tmp_path):
    # the diode of the deck carries the same current in the trim's op at any
    # corner, and about 80 times more if the op ran at 85 C
    at_27 = script_run(tmp_path / "tt", 1.0, temp=27)
    hot = script_run(tmp_path / "hot", 1.0, temp=85)
    cold = script_run(tmp_path / "cold", 1.0, temp=-40)
    assert hot["diode"] == pytest.approx(at_27["diode"], rel=1e-4)
    assert cold["diode"] == pytest.approx(at_27["diode"], rel=1e-4)
    assert (hot["temp_after"], cold["temp_after"]) == (85, -40)


@pytest.mark.ngspice
def test_script_fails_on_a_dead_output(tmp_path):
    with pytest.raises(SizingError):
        script_run(tmp_path, 0.0)


@pytest.mark.ngspice
def test_script_fails_when_a_later_code_is_dead(tmp_path):
    # without a base leg the planted output is the segments alone, so code 16
    # reads well and the clamped code 0 reads nothing
    with pytest.raises(SizingError):
        script_run(tmp_path, 2.0, base=0)
