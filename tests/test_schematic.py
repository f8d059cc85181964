# -----------------------------------------------------------------------------
# test_schematic.py   Schematics of the multiplier/divider and their netlist
# -----------------------------------------------------------------------------

import re
import tomllib
from dataclasses import replace
from pathlib import Path
from string import Template

import numpy as np
import pytest

from ensemble_loops.flow import kit, xschem
from ensemble_loops.flow.spice_run import SizingError, read_table, run_ngspice
from ensemble_loops.muldiv import schematic
from ensemble_loops.muldiv.calibration import MID_CODE, bits
from ensemble_loops.muldiv.design import UNIT_POINT, Design, array_params, block_design
from ensemble_loops.muldiv.operating_point import solve
from ensemble_loops.muldiv.sizing.settling import follower_loops

ROOT       = Path(__file__).resolve().parent.parent
COMMITTED  = ROOT / "schematics"
CASES      = ROOT / "tests" / "cases"

NODES = ["v(in_a)", "v(in_b)", "v(in_c)", "v(x1.n1)", "v(x1.n2)", "v(x1.vk)", "v(x1.vcp)",
         "v(x1.m)", "v(x1.q)", "v(x1.d_o)"]
HAND  = ["pin_a", "pin_b", "pin_c", "n1", "n2", "vk", "vcp", "m", "q", "d_o"]

# -----------------------------------------------------------------------------
# Writer
# -----------------------------------------------------------------------------


def test_every_pin_has_a_label():
    cells = schematic.cells(Design())
    library = {cell.name: cell for cell in cells}
    for cell in cells:
        text = schematic.schematic_text(cell, library)
        labels = text.count("{lab_pin.sym}")
        pins = sum(len(element.nets) for element in cell.elements)
        assert labels == pins, cell.name


def test_a_missing_pin_fails():
    cells = schematic.cells(Design())
    library = {cell.name: cell for cell in cells}
    quad = cells[0]
    del quad.elements[0].nets["B"]
    with pytest.raises(SizingError, match="pins"):
        schematic.schematic_text(quad, library)


def test_sizes_follow_the_design():
    design = Design()
    cells = {cell.name: cell for cell in schematic.cells(design)}
    text = schematic.schematic_text(cells["trim_dac"], cells)
    assert (f"name=MPI[{design.inputs - 1}:0] L={design.unit.l:g} W={design.unit.w:g}"
            in text)
    rows = len(array_params(design)["order"])
    assert f"name=MPDUMMY[{2 * rows - 1}:0] L={design.unit.l:g}" in text
    assert "name=MPIC L=2 W=40 nf=4" in text and "name=MPOC L=2 W=40 nf=4" in text


def test_committed_schematics_are_current(tmp_path):
    written = schematic.write(tmp_path, block_design())
    assert len(written) == 6
    for path in written:
        assert path.read_text() == (COMMITTED / path.name).read_text(), path.name


def test_committed_params_are_current(tmp_path):
    written = schematic.write_params(tmp_path, block_design())
    assert [path.name for path in written] == ["translinear_quad.toml", "trim_dac.toml"]
    for path in written:
        assert path.read_text() == (ROOT / "params" / path.name).read_text(), path.name


def test_quad_params_follow_a_changed_loop(tmp_path):
    text = schematic.params_text("translinear_quad", Design(fingers=(12, 10, 10, 12)))
    assert "fingers_a     = 12 " in text and "fingers_out   = 12\n" in text


def test_array_params_follow_a_changed_base(tmp_path):
    text = schematic.params_text("trim_dac", replace(Design(), base=100))
    assert "base            = 100\n" in text and "dummies         = 42\n" in text
    assert tomllib.loads(text)["trim_dac"]["order"] == array_params(
        replace(Design(), base=100))["order"]


def test_the_sized_input_leg_is_the_design_default(block):
    # the schematics take the default input leg; the sizing centres it
    library, design = block
    assert design.inputs == Design().inputs


# -----------------------------------------------------------------------------
# Netlist and one operating point
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def muldiv_netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("schematics")
    schematic.write(folder, block_design())
    return xschem.netlist(folder / "muldiv.sch", tmp_path_factory.mktemp("netlist"),
                          [folder], lvs=True)


@pytest.mark.xschem
def test_netlist_has_the_block_ports(muldiv_netlist):
    text = muldiv_netlist.read_text()
    assert re.search(r"^\.subckt muldiv I_A I_B I_C I_OUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 "
                     r"VDD VSS$", text, re.MULTILINE)
    assert "IS MISSING" not in text


@pytest.mark.xschem
@pytest.mark.ngspice
def test_operating_point_against_the_hand_sizing(block, muldiv_netlist, tmp_path):
    library, design = block
    trims = dict(zip([f"trim{index}" for index in range(5)],
                     [3.3 * bit for bit in bits(MID_CODE)]))
    deck = Template((CASES / "muldiv_op.spice").read_text()).substitute(
        models=kit.combined_models(), netlist=muldiv_netlist, **trims)
    path = run_ngspice(deck, tmp_path, "op.dat")
    # the op plot's scale is the first node of the deck
    names = ["vdd", "iout", "idd"] + NODES
    row = dict(zip(names, read_table(path, names, 1)[0]))

    hand = solve(design, library.corner("tt", 27.0), 3.3, UNIT_POINT, MID_CODE)
    assert row["iout"] / 100e-9 == pytest.approx(hand.gain, rel=2e-3)
    assert row["idd"] == pytest.approx(hand.supply, rel=0.03)
    for node, name in zip(NODES, HAND):
        assert row[node] == pytest.approx(hand.nodes[name], abs=0.01), node


@pytest.mark.xschem
@pytest.mark.ngspice
@pytest.mark.parametrize("process, temp, current", [("tt", 27, "100n"), ("ff", 85, "500n"),
                                                    ("ss", -40, "500n"), ("ff", -40, "20n")])
def test_block_holds_its_operating_point(muldiv_netlist, tmp_path, process, temp, current):
    # without the pin capacitors the followers' loops grew away within 3 us at tt
    deck = Template((CASES / "muldiv_hold.spice").read_text()).substitute(
        models=kit.combined_models(), process=process, temp=temp, netlist=muldiv_netlist,
        current=current)
    path = run_ngspice(deck, tmp_path, "hold.dat")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    assert lines[0] == ["time", "i(vout)"]
    current = np.array([float(fields[1]) for fields in lines[1:]])
    assert len(current) > 500
    assert np.max(np.abs(current / current[0] - 1)) * 100 < 0.1


@pytest.mark.xschem
@pytest.mark.ngspice
def test_follower_margin_against_a_loop_gain(block, muldiv_netlist, tmp_path):
    # The follower's gate is fed from its pin through 1 GH, so the bias holds,
    # and driven from an AC source through 1 F, so the loop is broken there.
    library, design = block
    text = muldiv_netlist.read_text()
    follower = re.search(r"^XMFA VDD I_A a a .*$", text, re.MULTILINE)
    assert follower, "the follower of the I_A pin is not in the netlist"
    broken = text.replace(follower.group(0), follower.group(0).replace(" I_A ", " gbrk ", 1)
                          + "\nLBRK I_A gbrk 1e9\nCBRK gbrk inj 1\nVINJ inj 0 dc 0 ac 1")
    netlist = tmp_path / "broken.spice"
    netlist.write_text(broken)
    code = 14
    inputs = (500e-9, 20e-9, 20e-9)
    trims = {f"trim{index}": 3.3 * bit for index, bit in enumerate(bits(code))}
    deck = Template((CASES / "follower_loop.spice").read_text()).substitute(
        models=kit.combined_models(), netlist=netlist, i_a="500n", i_b="20n", i_c="20n",
        **trims)
    log = run_ngspice(deck, tmp_path, "ngspice.log")
    found = re.findall(r"^margin = (\S+)$", log.read_text(), re.MULTILINE)
    assert len(found) == 1, "the loop gain printed no margin"
    simulated = float(found[0])

    corner = library.corner("tt", 27.0)
    hand = follower_loops(design, corner, solve(design, corner, 3.3, inputs, code))["A"]
    # the hand figure leaves out the pin's and node a's other capacitance, so
    # it reads high, but within 20 degrees of the loop gain
    assert simulated < hand < simulated + 20
