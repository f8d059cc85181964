# -----------------------------------------------------------------------------
# test_netlist.py   Written subcircuits of the primitives
# -----------------------------------------------------------------------------

from pathlib import Path

import pytest

from ensemble_loops.flow import kit
from ensemble_loops.flow.netlist import shorted_widths, widths_by_terminals
from ensemble_loops.flow.params import load
from ensemble_loops.primitives import translinear_quad
from ensemble_loops.primitives.guard_ring import GuardRing
from ensemble_loops.primitives.translinear_quad import DEVICES, TranslinearQuad

ROOT      = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "signoff" / "muldiv" / "netlists" / "translinear_quad.spice"
WRITTEN   = ROOT / "build" / "spice" / "translinear_quad.spice"

BLOCK_EXTRACTED = ROOT / "build" / "signoff" / "muldiv" / "netlists" / "muldiv.spice"
BLOCK_WRITTEN   = ROOT / "build" / "spice" / "muldiv.spice"

UNEQUAL = {"fingers_a": 12, "fingers_b": 12, "fingers_c": 16, "fingers_out": 9}
ORDERS = [
    ["A C C A", "OUT B B OUT"],
    ["A C", "OUT B", "B OUT", "C A"],
    ["A C OUT B B OUT C A"],
]


@pytest.fixture
def quad_params(cases):
    return load(cases / "quad_base.toml", "translinear_quad", translinear_quad.SCHEMA)


def devices(text):
    found = []
    for line in text.splitlines():
        if line.startswith("X"):
            name, drain, gate, source, body, model, *sizes = line.split()
            found.append((name, drain, gate, source, body, model, dict(
                size.split("=") for size in sizes)))
    return found


# -----------------------------------------------------------------------------
# Loop devices
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("fingers", [{}, UNEQUAL])
def test_body_tied_to_source(quad_params, order, fingers):
    params = dict(quad_params, order=order, **fingers)
    text = TranslinearQuad(params).subckt()
    loop = [entry for entry in devices(text) if not entry[0].startswith("XDUMMY")]
    assert len(loop) == 8
    for name, drain, gate, source, body, model, sizes in loop:
        device = name[1:].rstrip("0123456789")
        assert device in DEVICES
        assert (drain, gate, source) == (f"D_{device}", f"G_{device}", f"S_{device}")
        assert body == source
        assert model == kit.NFET_5V
        fingers_here = params[f"fingers_{device.lower()}"]
        assert int(sizes["nf"]) == fingers_here
        assert float(sizes["W"]) == pytest.approx(fingers_here * params["finger_w"])
        assert float(sizes["L"]) == params["l"]


@pytest.mark.parametrize("fingers, widths", [
    ({}, [200.0, 200.0, 200.0, 200.0]),
    (UNEQUAL, [240.0, 240.0, 320.0, 180.0]),
])
def test_width_per_device(quad_params, fingers, widths):
    text = TranslinearQuad(dict(quad_params, **fingers)).subckt()
    for device, expected in zip(DEVICES, widths):
        total = sum(float(sizes["W"]) for name, _, gate, _, _, _, sizes in devices(text)
                    if gate == f"G_{device}")
        assert total == pytest.approx(expected)
        assert f"* W_{device} = {expected:g} um, 2 units of " in text


# -----------------------------------------------------------------------------
# Dummies
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("order", ORDERS)
def test_dummies_on_the_neighbour_source(quad_params, order):
    text = TranslinearQuad(dict(quad_params, order=order)).subckt()
    dummies = [entry for entry in devices(text) if entry[0].startswith("XDUMMY")]
    ends = [name for row in order for name in (row.split()[0], row.split()[-1])]
    assert len(dummies) == 2 * len(order)
    for (_, drain, gate, source, body, _, sizes), device in zip(dummies, ends):
        assert {drain, gate, source, body} == {f"S_{device}"}
        assert int(sizes["nf"]) == quad_params["dummy_fingers"]
        assert float(sizes["W"]) == quad_params["dummy_fingers"] * quad_params["finger_w"]


def test_ports(quad_params):
    text = TranslinearQuad(quad_params).subckt()
    header = [line for line in text.splitlines() if line.startswith(".subckt")][0].split()
    assert header[1] == "translinear_quad"
    assert header[2:] == [f"{terminal}_{device}" for device in DEVICES
                          for terminal in "DGS"] + ["VDD", "VSS"]


def test_ring_occupant_body_is_the_well_tap():
    text = GuardRing({"type": "deep_nwell", "width": 4.0, "height": 4.0}).subckt()
    (entry,) = devices(text)
    assert entry[1:5] == ("D", "G", "S", "B")


# -----------------------------------------------------------------------------
# Extracted netlist of the sign-off run
# -----------------------------------------------------------------------------

def test_terminal_totals_see_a_moved_dummy(quad_params):
    text = TranslinearQuad(quad_params).subckt()
    moved = text.replace("XDUMMY1 S_A S_A S_A S_A", "XDUMMY1 VSS VSS VSS VSS")
    assert moved != text
    assert widths_by_terminals(moved) != widths_by_terminals(text)
    swapped = text.replace("XA1 D_A G_A S_A S_A", "XA1 S_A G_A D_A S_A")
    assert widths_by_terminals(swapped) == widths_by_terminals(text)


# The sign-off's LVS leaves out a device whose terminals share one net, so it
# passes whatever net the dummies are on. Their nets are compared here instead.
@pytest.mark.after_signoff
def test_extracted_devices_match_the_written_netlist():
    assert EXTRACTED.exists(), f"{EXTRACTED} missing: run signoff first"
    extracted = widths_by_terminals(EXTRACTED.read_text())
    assert extracted, f"{EXTRACTED} holds no device"
    assert extracted == widths_by_terminals(WRITTEN.read_text())


def test_terminal_totals_ignore_case_and_refuse_a_garbled_line():
    text = "XM1 D G S B model L=1 W=2 nf=1\nXM2 d g s b model L=1 W=3 nf=1\n"
    assert widths_by_terminals(text) == {(frozenset(("D", "S")), "G", "B"): 5.0}
    with pytest.raises(ValueError, match="without four nets"):
        widths_by_terminals("XM1 D G S B model L=1 nf=1\n")
    with pytest.raises(ValueError, match="without four nets"):
        widths_by_terminals("XM1 D G\n")


# -----------------------------------------------------------------------------
# Shorted dummies of the block
# -----------------------------------------------------------------------------

NFET, PFET = kit.NFET_5V.upper(), kit.PFET_5V.upper()

CASE_DUMMIES = {
    ("VSS", NFET, 2.0): 20.0,
    ("C", NFET, 2.0): 20.0,
    ("X1_N", NFET, 2.0): 20.0,
    ("VDD", PFET, 8.0): 1.5,
    ("VDD", PFET, 4.0): 0.5,
}


def dummies_of(path, top="muldiv"):
    assert path.is_file() and path.stat().st_size, f"{path} missing or empty: run signoff first"
    return shorted_widths(path.read_text(), top)


def test_block_dummies_of_both_netlists(cases):
    assert dummies_of(cases / "muldiv_dummies.spice") == CASE_DUMMIES
    assert dummies_of(cases / "muldiv_dummies_extracted.spice") == CASE_DUMMIES


@pytest.mark.parametrize("case, old, new", [
    ("muldiv_dummies.spice", "XMDUMMY1 S_A S_A S_A S_A", "XMDUMMY1 S_OUT S_OUT S_OUT S_OUT"),
    ("muldiv_dummies.spice", "x1 I_A a VSS c VDD VSS quad", "x1 I_A a VSS VSS VDD VSS quad"),
    ("muldiv_dummies.spice", "XMDUMMY3 n n n n", "XMDUMMY3 VSS VSS VSS VSS"),
    ("muldiv_dummies.spice", "L=8 W=0.5 nf=1 m=2", "L=4 W=0.5 nf=1 m=2"),
    ("muldiv_dummies_extracted.spice", "X3 c c c c", "X3 VSS VSS VSS VSS"),
    ("muldiv_dummies_extracted.spice", "X1 VSS VSS VSS VSS", "X1 a VSS VSS VSS"),
    ("muldiv_dummies_extracted.spice", "X6 VDD a c c", "X6 c c c c"),
], ids=["to_s_out", "port_net", "internal", "length", "extracted_net", "unshorted", "shorted"])
def test_block_dummy_totals_see_a_moved_dummy(cases, case, old, new):
    text = (cases / case).read_text()
    assert text.count(old) == 1
    assert shorted_widths(text.replace(old, new), "muldiv") != CASE_DUMMIES


@pytest.mark.parametrize("old, new, message", [
    ("XMDUMMY1 S_A S_A S_A S_A sky130_fd_pr__nfet_g5v0d10v5 L=2 W=20",
     "XMDUMMY1 S_A S_A S_A S_A sky130_fd_pr__nfet_g5v0d10v5 L=2", "without four nets, W and L"),
    ("XMDUMMY2 S_OUT S_OUT S_OUT S_OUT", "XMDUMMY2 S_OUT S_OUT S_OUT", "without four nets"),
    (".subckt dac VDD", ".subckt trim VDD", "no known subcircuit"),
    ("x2 VDD VSS I_OUT dac", "x2 VDD VSS dac", "2 nets for 3 ports"),
    ("CW1 VDD VSS 539.3f m=1\n.ends", "CW1 VDD VSS 539.3f m=1", ".subckt inside another"),
    ("XMPDUMMY[2] VDD VDD VDD VDD\n", "XMPDUMMY[2] VDD VDD VDD VDD\n@@ ", "no known element"),
    ("XMPB[1] OUT VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=0.5 nf=1 m=1",
     "x9 VDD VSS OUT dac", "nested more than"),
], ids=["no_w", "three_nets", "unknown_cell", "short_instance", "no_ends", "garbled", "recursive"])
def test_garbled_block_netlist_fails(cases, old, new, message):
    text = (cases / "muldiv_dummies.spice").read_text()
    assert text.count(old) == 1
    with pytest.raises(ValueError, match="(?i)" + message):
        shorted_widths(text.replace(old, new), "muldiv")


def test_truncated_or_missing_block_netlist_fails(tmp_path, cases):
    text = (cases / "muldiv_dummies_extracted.spice").read_text()
    with pytest.raises(ValueError, match="(?i)subcircuit muldiv has no .ends"):
        shorted_widths(text[:len(text) // 2], "muldiv")
    with pytest.raises(ValueError, match="(?i)no subcircuit muldiv"):
        shorted_widths(text, "muldiv_top")
    with pytest.raises(ValueError, match="(?i)no subcircuit muldiv"):
        shorted_widths("", "muldiv")
    (tmp_path / "empty.spice").write_text("")
    for path in (tmp_path / "empty.spice", tmp_path / "no_such.spice"):
        with pytest.raises(AssertionError, match="missing or empty"):
            dummies_of(path)


# The sign-off's LVS drops the shorted dummies of the quad and the output array,
# so their nets and sizes are compared here, the schematic flattened to match.
@pytest.mark.after_signoff
def test_block_dummies_match_the_schematic():
    extracted = dummies_of(BLOCK_EXTRACTED)
    assert extracted, f"{BLOCK_EXTRACTED} holds no shorted dummy"
    assert extracted == dummies_of(BLOCK_WRITTEN)
