# -----------------------------------------------------------------------------
# test_netlist.py   Written subcircuits of the primitives
# -----------------------------------------------------------------------------

import pytest

from ensemble_loops.flow import kit
from ensemble_loops.primitives.guard_ring import GuardRing
from ensemble_loops.primitives.translinear_quad import DEVICES, TranslinearQuad


def devices(text):
    found = []
    for line in text.splitlines():
        if line.startswith("X"):
            name, drain, gate, source, body, model, *sizes = line.split()
            found.append((name, drain, gate, source, body, model, dict(
                size.split("=") for size in sizes)))
    return found


@pytest.mark.parametrize("units, rows", [(2, 2), (4, 2), (2, 4)])
def test_body_tied_to_source(quad_params, units, rows):
    params = dict(quad_params, units=units, rows=rows, w=10.0 * units * 10)
    text = TranslinearQuad(params).subckt()
    loop = [entry for entry in devices(text) if not entry[0].startswith("XDUMMY")]
    assert len(loop) == 4 * units
    for name, drain, gate, source, body, model, sizes in loop:
        device = name[1:].rstrip("0123456789")
        assert device in DEVICES
        assert (drain, gate, source) == (f"D_{device}", f"G_{device}", f"S_{device}")
        assert body == source
        assert model == kit.NFET_5V
        assert float(sizes["W"]) == 10.0 * 10
        assert float(sizes["L"]) == params["l"]


def test_total_width_per_device(quad_params):
    text = TranslinearQuad(quad_params).subckt()
    for device in DEVICES:
        total = sum(float(sizes["W"]) for name, _, _, source, _, _, sizes in devices(text)
                    if source == f"S_{device}")
        assert total == quad_params["w"]


def test_dummies_tied_to_ground(quad_params):
    text = TranslinearQuad(quad_params).subckt()
    dummies = [entry for entry in devices(text) if entry[0].startswith("XDUMMY")]
    assert len(dummies) == 2 * quad_params["rows"]
    for _, drain, gate, source, body, _, sizes in dummies:
        assert {drain, gate, source, body} == {"VSS"}
        assert int(sizes["nf"]) == quad_params["dummy_fingers"]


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
