# -----------------------------------------------------------------------------
# test_benches.py   Figures and failures of the block's benches
# -----------------------------------------------------------------------------

import re
from pathlib import Path
from string import Template

import pytest

from ensemble_loops import kit
from ensemble_loops.spice_run import SizingError, run_ngspice

ROOT    = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES   = ROOT / "tests" / "cases"


def deck(bench, gain=1.0, pin=0.7):
    """A bench around the stand-in block, with what signoff would supply at tt."""
    body = (BENCHES / f"{bench}.spice").read_text().split("\n", 1)[1]
    fake = Template((CASES / "fake_muldiv.spice").read_text()).substitute(gain=gain, pin=pin)
    return (f"* {bench} bench on a stand-in block\n.lib {kit.combined_models()} tt\n"
            f".temp 27\n.param vdd=3.3\n{fake}\n" + body.replace("$ROOT", str(ROOT)))


def figures(tmp_path, bench, **stand_in):
    log = run_ngspice(deck(bench, **stand_in), tmp_path, "ngspice.log").read_text()
    return {name: float(value)
            for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)$", log, re.MULTILINE)}


# -----------------------------------------------------------------------------
# Step bench: settle_us only with a live output
# -----------------------------------------------------------------------------

@pytest.mark.ngspice
def test_step_of_an_ideal_block(tmp_path):
    found = figures(tmp_path, "step")
    assert found["before"] == pytest.approx(100e-9, rel=1e-3)
    assert found["after"] == pytest.approx(200e-9, rel=1e-3)
    # the quad-size diode and 1 pF alone, about 4.6 tau at 200 nA
    assert 1.0 < found["settle_us"] < 5.0


@pytest.mark.ngspice
def test_step_of_a_dead_output_fails(tmp_path):
    # the trim clamps at code 31 and leaves the output near 5 nA
    with pytest.raises(SizingError):
        figures(tmp_path, "step", gain=0.05)


@pytest.mark.ngspice
def test_step_just_inside_and_past_the_window(tmp_path):
    # the stand-in ignores the trim, so its gain reaches the load unchanged
    figures(tmp_path / "inside", "step", gain=0.951)
    with pytest.raises(SizingError):
        figures(tmp_path / "past", "step", gain=0.949)


# -----------------------------------------------------------------------------
# Transfer bench: an input pin above 1.6 V fails it
# -----------------------------------------------------------------------------

@pytest.mark.ngspice
def test_transfer_of_an_ideal_block(tmp_path):
    found = figures(tmp_path, "transfer", pin=1.599)
    assert found["error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert found["pin_max"] == pytest.approx(1.599, abs=1e-6)


@pytest.mark.ngspice
def test_transfer_pin_just_past_1v6_fails(tmp_path):
    with pytest.raises(SizingError):
        figures(tmp_path, "transfer", pin=1.601)


@pytest.mark.ngspice
def test_transfer_reads_a_gain_error(tmp_path):
    assert figures(tmp_path, "transfer", gain=1.02)["error_pct"] == pytest.approx(2.0, abs=1e-4)


@pytest.mark.ngspice
def test_supply_and_line_of_an_ideal_block(tmp_path):
    found = figures(tmp_path, "supply")
    # the stand-in draws I_OUT from VDD, at most 500 nA over the grid
    assert found["idd_ua"] == pytest.approx(0.5, rel=1e-3)
    assert found["line_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.ngspice
def test_calibration_of_an_ideal_block(tmp_path):
    found = figures(tmp_path, "calibration_bench", gain=1.0)
    assert found["code"] == 16
    assert found["gain_error_pct"] == pytest.approx(0.0, abs=1e-6)
