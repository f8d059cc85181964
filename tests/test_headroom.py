# -----------------------------------------------------------------------------
# test_headroom.py   Pin voltage evidence deck at ss, -40 C, 3.0 V
# -----------------------------------------------------------------------------

from pathlib import Path
from string import Template

import pytest

from ensemble_loops.flow import kit
from ensemble_loops.flow.spice_run import read_table, run_ngspice
from ensemble_loops.muldiv.design import pick_size
from ensemble_loops.muldiv.sizing.corners import CORNERS
from ensemble_loops.muldiv.sizing.sweep import quad_device, sweep

CASES    = Path(__file__).resolve().parent / "cases"
TEMPLATE = "headroom_ss_cold.spice"
OUTPUT   = "headroom.dat"
COLUMNS  = ["vdd", "vsg", "v(mid)", "v(top)"]

SS_COLD = next(corner for corner in CORNERS if corner.name == "ss_cold")

# figures of the pin limit's evidence (1.6 V at VDD = 3.0 V)
PFET_VSG     = 1.166     # V, pfet_g5v0d10v5 diode at 500 nA
STACKED_PAIR = 1.519     # V, upper gate of two stacked loop devices
BAND         = 0.003     # V


def headroom_deck(cases):
    return Template((cases / TEMPLATE).read_text()).substitute(models=kit.combined_models())


def test_template_names_the_kit():
    deck = headroom_deck(CASES)
    assert f".lib {kit.combined_models()} ss" in deck
    assert "${" not in deck


def test_template_without_its_marker_fails(tmp_path):
    (tmp_path / TEMPLATE).write_text("* broken\n.lib ${kit} ss\n.end\n")
    with pytest.raises(KeyError):
        headroom_deck(tmp_path)


@pytest.fixture(scope="module")
def headroom(tmp_path_factory):
    path = run_ngspice(headroom_deck(CASES), tmp_path_factory.mktemp("headroom"), OUTPUT)
    row = read_table(path, COLUMNS, 1)[0]
    return dict(zip(COLUMNS, row))


@pytest.mark.ngspice
def test_pfet_diode_and_stacked_pair(headroom):
    assert headroom["vsg"] == pytest.approx(PFET_VSG, abs=BAND)
    assert headroom["v(top)"] == pytest.approx(STACKED_PAIR, abs=BAND)


@pytest.mark.ngspice
def test_lower_device_against_the_sweep(headroom, tmp_path):
    # the sweep holds V_DS at 1 V, the diode at its own V_GS near 0.76 V
    quad = quad_device(pick_size())
    found = sweep(SS_COLD, [quad], tmp_path)["quad"]
    assert headroom["v(mid)"] == pytest.approx(found.vgs_high, abs=BAND)
