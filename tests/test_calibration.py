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
from ensemble_loops.muldiv.calibration import code_for, k

ROOT     = Path(__file__).resolve().parent.parent
SCRIPT   = ROOT / "benches" / "calibration.spice"
TEMPLATE = ROOT / "tests" / "cases" / "calibration_relation.spice"

LOW_END  = 1 / k(31)        # smallest gain that code 31 trims
HIGH_END = 1 / k(0)         # largest gain that code 0 trims


def halfway(code):
    """Gain at which codes code and code + 1 miss by the same amount in log."""
    return 1 / math.sqrt(k(code) * k(code + 1))


GAINS = [1.0, 1.05, 0.95, 1.1, 0.9, LOW_END, HIGH_END,
         LOW_END / 1.001, HIGH_END * 1.001, 0.5, 2.0,
         halfway(15) * 1.0001, halfway(15) / 1.0001]

# -----------------------------------------------------------------------------
# Relation in Python
# -----------------------------------------------------------------------------


def test_unit_gain_keeps_code_16():
    assert code_for(1.0) == 16


def test_clamps_just_past_each_end():
    assert code_for(LOW_END) == 31
    assert code_for(LOW_END / 1.001) == 31
    assert code_for(HIGH_END) == 0
    assert code_for(HIGH_END * 1.001) == 0


def test_nearest_in_log_on_both_sides_of_halfway():
    assert code_for(halfway(15) * 1.0001) == 15
    assert code_for(halfway(15) / 1.0001) == 16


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


@pytest.mark.parametrize("gain", [0.0, -1.0, float("nan"), float("inf"), "1.0", None])
def test_bad_gains_fail(gain):
    with pytest.raises(SizingError):
        code_for(gain)


# -----------------------------------------------------------------------------
# Same relation in the bench script
# -----------------------------------------------------------------------------

def script_run(tmp_path, gain, temp=-40):
    deck = Template(TEMPLATE.read_text()).substitute(gain=f"{gain:.12g}", temp=temp,
                                                     script=SCRIPT)
    log = run_ngspice(deck, tmp_path, "ngspice.log")
    text = log.read_text()
    found = {}
    for name in ("gain_untrimmed", "code", "temp_after", "diode"):
        match = re.search(rf"^{name} = (\S+)$", text, re.MULTILINE)
        assert match, f"{name} missing from the log"
        found[name] = float(match.group(1))
    match = re.search(r"^bits = (\d) (\d) (\d) (\d) (\d)$", text, re.MULTILINE)
    assert match, "bits missing from the log"
    found["bits"] = tuple(int(bit) for bit in reversed(match.groups()))
    return found


@pytest.mark.ngspice
@pytest.mark.parametrize("gain", GAINS)
def test_script_and_python_agree(tmp_path, gain):
    found = script_run(tmp_path, gain)
    # echo prints six digits
    assert found["gain_untrimmed"] == pytest.approx(gain, rel=1e-5)
    assert found["code"] == code_for(gain)
    assert found["bits"] == calibration.bits(code_for(gain))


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
