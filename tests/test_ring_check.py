# -----------------------------------------------------------------------------
# test_ring_check.py   Ring check on drawn and built layouts
# -----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from ensemble_loops.flow import kit
from ensemble_loops.flow import ring_check
from ensemble_loops.flow.ring_check import FAILED, PASSED, UNUSABLE

ROOT  = Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests" / "faults" / "ring_deleted.py"

DBU   = 0.001
GRID  = kit.GRID
TAP   = kit.TAP_WIDTH
GROW  = kit.IMPLANT_OVER_TAP

# fake device, as offsets from its diffusion (um)
DIFF_W, DIFF_H = 1.0, 2.0
POLY_OVER      = 0.2

# deep n-well stack, outward from the diffusion (um)
PTAP_IN   = 0.60
NWELL_IN  = PTAP_IN + TAP + 0.40
DNWELL_AT = NWELL_IN + kit.NWELL_INTO_DNWELL
NWELL_OUT = DNWELL_AT + kit.NWELL_OVER_DNWELL
NTAP_IN   = (NWELL_IN + NWELL_OUT - TAP) / 2

# a second n-well ring, the stack's own moved outward clear of the first
SHIFT     = NWELL_OUT - NWELL_IN + 1.0


# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

def um(value):
    return int(round(value / DBU))


def rect(cell, pair, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*pair)).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))


def frame(cell, pair, x1, y1, x2, y2, width):
    outer = db.Region(db.Box(um(x1), um(y1), um(x2), um(y2)))
    inner = db.Region(db.Box(um(x1 + width), um(y1 + width), um(x2 - width), um(y2 - width)))
    cell.shapes(cell.layout().layer(*pair)).insert(outer - inner)


def around(x, y, offset):
    return (x - offset, y - offset, x + DIFF_W + offset, y + DIFF_H + offset)


def fake_device(cell, x, y, kind="nfet", well=None, margin=0.0):
    """Diffusion with its lower-left corner at (x, y), poly across it, implant and well."""
    rect(cell, kit.DIFF, x, y, x + DIFF_W, y + DIFF_H)
    rect(cell, kit.POLY, x + 0.25, y - POLY_OVER, x + 0.75, y + DIFF_H + POLY_OVER)
    rect(cell, kit.NSDM if kind == "nfet" else kit.PSDM, *around(x, y, GROW))
    if well:
        rect(cell, well, *around(x, y, margin))


def tap_ring(cell, implant, x1, y1, x2, y2, gap=0.0, implant_gap=0.0):
    """Tap ring of four strips whose inner edge is the given box, with its implant."""
    a1, b1, a2, b2 = x1 - TAP, y1 - TAP, x2 + TAP, y2 + TAP
    rect(cell, kit.TAP, a1, b1, a2, y1)
    rect(cell, kit.TAP, a1, y2, a2, b2)
    rect(cell, kit.TAP, a1, y1, x1, y2)
    middle = round((y1 + y2) / 2 / GRID) * GRID
    rect(cell, kit.TAP, x2, y1, a2, middle)
    rect(cell, kit.TAP, x2, middle + gap, a2, y2)
    frame(cell, implant, a1 - GROW, b1 - GROW, a2 + GROW, b2 + GROW, TAP + 2 * GROW)
    if implant_gap:
        notch = db.Box(um(x2 - GROW), um(middle), um(a2 + GROW), um(middle + implant_gap))
        shapes = cell.shapes(cell.layout().layer(*implant))
        remaining = db.Region(shapes) - db.Region(notch)
        shapes.clear()
        shapes.insert(remaining)
    rect(cell, kit.LICON, a1 + 0.12, b1 + 0.12, a1 + 0.29, b1 + 0.29)


def corner_ring(cell, implant, x1, y1, x2, y2, open_corners=4, implant_shape="frame"):
    """Tap ring of four strips that meet only at their corners, some corners filled.

    The implant is a frame, lies on the tap, or lies on the four strips alone.
    """
    a1, b1, a2, b2 = x1 - TAP, y1 - TAP, x2 + TAP, y2 + TAP
    strips  = [(x1, b1, x2, y1), (x1, y2, x2, b2), (a1, y1, x1, y2), (x2, y1, a2, y2)]
    corners = [(a1, b1, x1, y1), (x2, y2, a2, b2), (x2, b1, a2, y1), (a1, y2, x1, b2)]
    for box in strips + corners[open_corners:]:
        rect(cell, kit.TAP, *box)
        if implant_shape == "on_tap":
            rect(cell, implant, *box)
    for box in strips if implant_shape == "on_strips" else []:
        rect(cell, implant, *box)
    if implant_shape == "frame":
        frame(cell, implant, a1 - GROW, b1 - GROW, a2 + GROW, b2 + GROW, TAP + 2 * GROW)


def reshape(cell, pair, add=None, cut=None):
    """Grow a layer by one box or cut one box out of it."""
    shapes = cell.shapes(cell.layout().layer(*pair))
    region = db.Region(shapes)
    if add:
        region += db.Region(db.Box(*(um(value) for value in add)))
    if cut:
        region -= db.Region(db.Box(*(um(value) for value in cut)))
    shapes.clear()
    shapes.insert(region.merged())


def substrate_nfet(cell, x=0.0, y=0.0, space=PTAP_IN, implant=kit.PSDM, gap=0.0,
                   implant_gap=0.0):
    fake_device(cell, x, y, "nfet")
    tap_ring(cell, implant, *around(x, y, space), gap=gap, implant_gap=implant_gap)


def pfet(cell, x=0.0, y=0.0, space=PTAP_IN, implant=kit.NSDM, gap=0.0, margin=None):
    if margin is None:
        margin = space + TAP + kit.NWELL_OVER_HV_TAP
    fake_device(cell, x, y, "pfet", kit.NWELL, margin)
    tap_ring(cell, implant, *around(x, y, space), gap=gap)


def deep_nfet(cell, x=0.0, y=0.0, space=PTAP_IN, deep=DNWELL_AT, well=True, n_gap=0.0,
              well_in=NWELL_IN):
    fake_device(cell, x, y, "nfet", kit.DNWELL, deep)
    tap_ring(cell, kit.PSDM, *around(x, y, space))
    tap_ring(cell, kit.NSDM, *around(x, y, NTAP_IN), gap=n_gap)
    if well:
        x1, y1, x2, y2 = around(x, y, NWELL_OUT)
        frame(cell, kit.NWELL, x1, y1, x2, y2, NWELL_OUT - well_in)


def outer_n_ring(cell, well=True):
    """An n+ tap ring and its n-well, SHIFT beyond those of deep_nfet."""
    tap_ring(cell, kit.NSDM, *around(0.0, 0.0, NTAP_IN + SHIFT))
    if well:
        x1, y1, x2, y2 = around(0.0, 0.0, NWELL_OUT + SHIFT)
        frame(cell, kit.NWELL, x1, y1, x2, y2, NWELL_OUT - NWELL_IN)


def write(folder, name, *draws):
    """One top cell named name, drawn by each (function, keywords) in turn."""
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(name)
    for draw, keywords in draws:
        draw(cell, **keywords)
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def run(capsys, *paths):
    status = ring_check.main([str(path) for path in paths])
    out, err = capsys.readouterr()
    return status, out, err


def failures(out, cell):
    """Device lines of one failing cell, after checking the tally below them."""
    lines = out.splitlines()
    assert lines[-1].startswith(f"ring_check: {cell} fails: {len(lines) - 1} of ")
    return lines[:-1]


# -----------------------------------------------------------------------------
# Correct layouts
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("draw", [substrate_nfet, deep_nfet, pfet])
@pytest.mark.parametrize("space", [PTAP_IN, GRID])
def test_ring_of_each_kind_passes(tmp_path, capsys, draw, space):
    path = write(tmp_path, "good", (draw, {"space": space}))
    status, out, err = run(capsys, path)
    assert status == PASSED, out + err
    assert out.startswith("ring_check: good: 1 device, ")


def test_summary_counts_devices_and_rings(tmp_path, capsys):
    path = write(tmp_path, "pair", (deep_nfet, {}), (pfet, {"x": 20.0}),
                 (substrate_nfet, {"x": 40.0}))
    status, out, _ = run(capsys, path)
    assert status == PASSED
    assert out == "ring_check: pair: 3 devices, 2 p+ tap rings, 2 n+ tap rings\n"


@pytest.mark.parametrize("kind, ring", [("nfet", "ptap"), ("nfet", "deep_nwell"),
                                        ("pfet", "nwell")])
def test_guard_ring_drawing_passes(tmp_path, capsys, kind, ring):
    from ensemble_loops.primitives.guard_ring import GuardRing

    def draw(cell):
        well = kit.NWELL if kind == "pfet" else None
        fake_device(cell, 0.0, 0.0, kind, well, 0.2)
        GuardRing.draw(cell, -0.3, -0.3, DIFF_W + 0.3, DIFF_H + 0.3, ring)

    status, out, err = run(capsys, write(tmp_path, ring, (draw, {})))
    assert status == PASSED, out + err


# -----------------------------------------------------------------------------
# Rings just past their limits
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("draw, keywords, missing", [
    (substrate_nfet, {"gap": GRID}, "nfet at (0.500, 1.000) um is not inside a closed p+ tap ring"),
    (pfet, {"gap": GRID}, "pfet at (0.500, 1.000) um is not inside a closed n+ tap ring"),
    (deep_nfet, {"n_gap": GRID}, "has no closed n+ tap ring around its p+ tap ring"),
    (substrate_nfet, {"implant_gap": GRID}, "is not inside a closed p+ tap ring"),
    (substrate_nfet, {"space": -GRID}, "is not inside a closed p+ tap ring"),
    (deep_nfet, {"space": -GRID}, "is not inside a closed p+ tap ring"),
    (pfet, {"space": -GRID}, "is not inside a closed n+ tap ring"),
    (substrate_nfet, {"implant": kit.NSDM}, "is not inside a closed p+ tap ring"),
    (pfet, {"implant": kit.PSDM}, "is not inside a closed n+ tap ring"),
    (deep_nfet, {"well": False}, "has no n-well ring under the n+ tap ring around it"),
    (deep_nfet, {"deep": PTAP_IN + TAP - GRID}, "has its p+ tap ring outside its deep n-well"),
    (pfet, {"margin": PTAP_IN + TAP - GRID}, "has its n+ tap ring outside the n-well"),
], ids=["p_gap", "n_gap", "deep_n_gap", "implant_gap", "p_cross", "deep_cross", "n_cross",
        "n_ring_nfet", "p_ring_pfet", "no_nwell_ring", "p_ring_off_deep", "n_ring_off_well"])
def test_ring_just_past_its_limit_fails(tmp_path, capsys, draw, keywords, missing):
    status, out, _ = run(capsys, write(tmp_path, "bad", (draw, keywords)))
    assert status == FAILED
    lines = failures(out, "bad")
    assert len(lines) == 1
    assert lines[0].startswith("ring_check: bad: ") and missing in lines[0]


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
@pytest.mark.parametrize("implant_shape", ["frame", "on_tap", "on_strips"])
@pytest.mark.parametrize("open_corners", [4, 1, 0])
def test_corner_contact_does_not_close_a_ring(tmp_path, capsys, kind, implant_shape,
                                              open_corners):
    ring = "p+" if kind == "nfet" else "n+"

    def draw(cell):
        if kind == "nfet":
            fake_device(cell, 0.0, 0.0, "nfet")
        else:
            fake_device(cell, 0.0, 0.0, "pfet", kit.NWELL, PTAP_IN + TAP + kit.NWELL_OVER_HV_TAP)
        implant = kit.PSDM if kind == "nfet" else kit.NSDM
        corner_ring(cell, implant, *around(0.0, 0.0, PTAP_IN), open_corners, implant_shape)

    status, out, err = run(capsys, write(tmp_path, "corners", (draw, {})))
    if open_corners == 0 and implant_shape != "on_strips":
        counts = {"nfet": "1 p+ tap ring, 0 n+ tap rings", "pfet": "0 p+ tap rings, 1 n+ tap ring"}
        assert status == PASSED, out + err
        assert out == f"ring_check: corners: 1 device, {counts[kind]}\n"
    else:
        assert status == FAILED
        assert failures(out, "corners") == [f"ring_check: corners: {kind} at (0.500, 1.000) um "
                                            f"is not inside a closed {ring} tap ring"]


@pytest.mark.parametrize("deep, status", [
    (DNWELL_AT, PASSED),
    (NWELL_IN - GRID, FAILED),
    (NWELL_OUT + GRID, FAILED),
    (DNWELL_AT + GRID, FAILED),
    (DNWELL_AT - GRID, FAILED),
], ids=["on_edge", "clear_outside", "clear_inside", "short_outside", "short_inside"])
def test_nwell_ring_on_the_deep_nwell_edge(tmp_path, capsys, deep, status):
    path = write(tmp_path, "edge", (deep_nfet, {"deep": deep}))
    found, out, err = run(capsys, path)
    assert found == status, out + err
    if status == PASSED:
        assert out == "ring_check: edge: 1 device, 1 p+ tap ring, 1 n+ tap ring\n"
    else:
        assert failures(out, "edge") == ["ring_check: edge: nfet at (0.500, 1.000) um has no "
                                         "n-well ring on the edge of its deep n-well"]


@pytest.mark.parametrize("change", ["bump", "dent"])
def test_deep_nwell_edge_off_its_ring_on_one_side(tmp_path, capsys, change):
    """One grid of the deep n-well's right edge, over 1 um, moved out or in."""
    edge = DIFF_W + DNWELL_AT

    def draw(cell):
        deep_nfet(cell)
        if change == "bump":
            reshape(cell, kit.DNWELL, add=(edge - 0.5, 0.5, edge + GRID, 1.5))
        else:
            reshape(cell, kit.DNWELL, cut=(edge - GRID, 0.5, edge + 0.5, 1.5))

    status, out, _ = run(capsys, write(tmp_path, change, (draw, {})))
    assert status == FAILED
    assert failures(out, change) == [f"ring_check: {change}: nfet at (0.500, 1.000) um has no "
                                     "n-well ring on the edge of its deep n-well"]


@pytest.mark.parametrize("deep, status", [(DNWELL_AT, PASSED), (DNWELL_AT + GRID, FAILED)],
                         ids=["on_edge", "short_outside"])
def test_deep_nwell_edge_at_a_finer_database_unit(tmp_path, capsys, monkeypatch, deep, status):
    monkeypatch.setattr(sys.modules[__name__], "DBU", 0.0005)
    found, out, err = run(capsys, write(tmp_path, "fine", (deep_nfet, {"deep": deep})))
    assert found == status, out + err


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_device_one_grid_beyond_the_ring(tmp_path, capsys, kind):
    def draw(cell):
        x = -PTAP_IN - TAP - GRID - DIFF_W
        if kind == "pfet":
            pfet(cell)
            fake_device(cell, x, 0.0, "pfet", kit.NWELL, 0.2)
        else:
            substrate_nfet(cell)
            fake_device(cell, x, 0.0, "nfet")

    status, out, _ = run(capsys, write(tmp_path, "beside", (draw, {})))
    assert status == FAILED
    ring = "n+" if kind == "pfet" else "p+"
    assert failures(out, "beside") == [f"ring_check: beside: {kind} at (-1.515, 1.000) um is not "
                                       f"inside a closed {ring} tap ring"]


@pytest.mark.parametrize("kind, well, margin, says", [
    ("nfet", kit.NWELL, 0.3, "nfet at (0.500, 1.000) um lies in an n-well"),
    ("pfet", None, 0.0, "pfet at (0.500, 1.000) um is not inside an n-well"),
    ("nfet", kit.DNWELL, -GRID, "nfet at (0.500, 1.000) um lies across a deep n-well edge"),
])
def test_device_of_no_known_kind_fails(tmp_path, capsys, kind, well, margin, says):
    def draw(cell):
        fake_device(cell, 0.0, 0.0, kind, well, margin)
        tap_ring(cell, kit.PSDM if kind == "nfet" else kit.NSDM, *around(0.0, 0.0, PTAP_IN))

    status, out, _ = run(capsys, write(tmp_path, "odd", (draw, {})))
    assert status == FAILED
    assert failures(out, "odd") == [f"ring_check: odd: {says}"]


@pytest.mark.parametrize("implants", [(), (kit.PSDM, kit.NSDM)], ids=["none", "both"])
def test_diffusion_without_one_implant_fails(tmp_path, capsys, implants):
    def draw(cell):
        rect(cell, kit.DIFF, 0.0, 0.0, DIFF_W, DIFF_H)
        rect(cell, kit.POLY, 0.25, -POLY_OVER, 0.75, DIFF_H + POLY_OVER)
        for implant in implants:
            rect(cell, implant, *around(0.0, 0.0, GROW))
        tap_ring(cell, kit.PSDM, *around(0.0, 0.0, PTAP_IN))

    status, out, _ = run(capsys, write(tmp_path, "bare", (draw, {})))
    assert status == FAILED
    assert "device at (0.500, 1.000) um has no single implant (p+ or n+)" in out


# -----------------------------------------------------------------------------
# Holes of one deep n-well, each a p-well of its own
# -----------------------------------------------------------------------------

# two holes 3 um by 4 um at the least strip, a fake device 1 um in from the
# lower-left corner of each
HOLES = [(0.0, 0.0, 3.0, 4.0), (6.95, 0.0, 3.0, 4.0)]


def shared_well(cell, holes=HOLES, devices=None, bare=()):
    """GuardRing.draw_shared around the holes, a device in each, and no p+ ring in the bare ones."""
    from ensemble_loops.primitives.guard_ring import GuardRing

    GuardRing.draw_shared(cell, holes)
    for index, (x, y, w, h) in enumerate(holes, start=1):
        if index in bare:
            reshape(cell, kit.TAP, cut=(x - 1.2, y - 1.2, x + w + 1.2, y + h + 1.2))
    for x, y in devices or [(x + 1.0, y + 1.0) for x, y, _, _ in holes]:
        fake_device(cell, x, y, "nfet")


def test_shared_well_passes(tmp_path, capsys):
    status, out, err = run(capsys, write(tmp_path, "shared", (shared_well, {})))
    assert status == PASSED, out + err
    assert out == "ring_check: shared: 2 devices, 2 p+ tap rings, 1 n+ tap ring\n"


@pytest.mark.parametrize("across, status", [(0.0, PASSED), (GRID, FAILED)],
                         ids=["on_the_ring", "across_the_ring"])
@pytest.mark.parametrize("side", ["left", "right"])
def test_device_across_its_own_ring_in_a_shared_well(tmp_path, capsys, across, status, side):
    """The second hole's device moved onto its p+ ring, on the side of the strip or the outside."""
    x, _, w, _ = HOLES[1]
    moved = x - PTAP_IN - across if side == "left" else x + w + PTAP_IN + across - DIFF_W
    devices = [(1.0, 1.0), (moved, 1.0)]
    found, out, err = run(capsys, write(tmp_path, "moved", (shared_well, {"devices": devices})))
    assert found == status, out + err
    if status == FAILED:
        assert failures(out, "moved") == [f"ring_check: moved: nfet at ({moved + 0.5:.3f}, 2.000) "
                                          "um is not inside a closed p+ tap ring"]


def test_device_in_the_strip_fails(tmp_path, capsys):
    # the strip's n-well runs from 4.41 um to 5.54 um between the holes
    devices = [(1.0, 1.0), (7.95, 1.0), (4.5, 1.0)]
    status, out, _ = run(capsys, write(tmp_path, "strip", (shared_well, {"devices": devices})))
    assert status == FAILED
    assert failures(out, "strip") == ["ring_check: strip: nfet at (5.000, 2.000) um lies in "
                                      "an n-well"]


@pytest.mark.parametrize("bare", [1, 2])
def test_hole_without_its_own_ring_fails(tmp_path, capsys, bare):
    status, out, _ = run(capsys, write(tmp_path, "bare", (shared_well, {"bare": (bare,)})))
    assert status == FAILED
    x = HOLES[bare - 1][0] + 1.5
    assert failures(out, "bare") == [f"ring_check: bare: nfet at ({x:.3f}, 2.000) um is not "
                                     "inside a closed p+ tap ring"]


@pytest.mark.parametrize("bare", [1, 2])
def test_ring_across_the_strip_is_not_its_own(tmp_path, capsys, bare):
    """A p+ ring around both holes, on the n-well, stands in for one hole's missing ring."""
    def draw(cell):
        shared_well(cell, bare=(bare,))
        tap_ring(cell, kit.PSDM, -1.5, -1.5, 9.95 + 1.5, 4.0 + 1.5)

    status, out, _ = run(capsys, write(tmp_path, "across", (draw, {})))
    assert status == FAILED
    x = HOLES[bare - 1][0] + 1.5
    assert failures(out, "across") == [f"ring_check: across: nfet at ({x:.3f}, 2.000) um has its "
                                       "p+ tap ring outside its own p-well"]


@pytest.mark.parametrize("inner_ring, status", [(False, FAILED), (True, PASSED)],
                         ids=["hole_ring_only", "own_ring"])
def test_p_well_inside_a_hole(tmp_path, capsys, inner_ring, status):
    """An n-well ring with its n+ tap inside a hole parts off a p-well around the device.

    The hole's own p+ ring lies outside that p-well, so the device needs a p+ ring of its own.
    """
    holes = [(0.0, 0.0, 10.0, 10.0)]

    def draw(cell):
        shared_well(cell, holes, devices=[(4.5, 4.0)])
        frame(cell, kit.NWELL, *around(4.5, 4.0, NWELL_OUT), NWELL_OUT - NWELL_IN)
        tap_ring(cell, kit.NSDM, *around(4.5, 4.0, NTAP_IN))
        if inner_ring:
            tap_ring(cell, kit.PSDM, *around(4.5, 4.0, PTAP_IN))

    found, out, err = run(capsys, write(tmp_path, "nested", (draw, {})))
    assert found == status, out + err
    if status == FAILED:
        assert failures(out, "nested") == ["ring_check: nested: nfet at (5.000, 5.000) um has its "
                                           "p+ tap ring outside its own p-well"]


@pytest.mark.parametrize("well_in, status", [(PTAP_IN + TAP, PASSED), (PTAP_IN + TAP - GRID, FAILED)],
                         ids=["on_the_ring", "over_the_ring"])
def test_nwell_onto_the_p_ring(tmp_path, capsys, well_in, status):
    found, out, err = run(capsys, write(tmp_path, "onto", (deep_nfet, {"well_in": well_in})))
    assert found == status, out + err
    if status == FAILED:
        assert failures(out, "onto") == ["ring_check: onto: nfet at (0.500, 1.000) um has its "
                                         "p+ tap ring outside its own p-well"]


# -----------------------------------------------------------------------------
# Picking among several devices, rings and files
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("bad_x, good_x", [(0.0, 20.0), (20.0, 0.0)])
def test_only_the_failing_device_is_named(tmp_path, capsys, bad_x, good_x):
    path = write(tmp_path, "two", (substrate_nfet, {"x": bad_x, "gap": GRID}),
                 (substrate_nfet, {"x": good_x}))
    status, out, _ = run(capsys, path)
    assert status == FAILED
    assert failures(out, "two") == [f"ring_check: two: nfet at ({bad_x + 0.5:.3f}, 1.000) um "
                                    "is not inside a closed p+ tap ring"]
    assert out.splitlines()[-1] == ("ring_check: two fails: 1 of 2 devices outside a ring "
                                    "of their kind")


@pytest.mark.parametrize("first, second", [(0.0, 20.0), (20.0, 0.0)])
def test_failures_in_position_order(tmp_path, capsys, first, second):
    path = write(tmp_path, "both", (fake_device, {"x": first, "y": 0.0, "kind": "pfet"}),
                 (substrate_nfet, {"x": second, "gap": GRID}))
    _, out, _ = run(capsys, path)
    lines = failures(out, "both")
    assert len(lines) == 2
    assert "(0.500, 1.000)" in lines[0] and "(20.500, 1.000)" in lines[1]


def test_substrate_ring_around_a_deep_nwell_ring_passes(tmp_path, capsys):
    outer = NWELL_OUT + 1.0
    path = write(tmp_path, "nested", (deep_nfet, {}),
                 (lambda cell: tap_ring(cell, kit.PSDM, *around(0.0, 0.0, outer)), {}))
    status, out, _ = run(capsys, path)
    assert status == PASSED
    assert "2 p+ tap rings" in out


@pytest.mark.parametrize("covered", ["inner", "outer"])
def test_either_of_two_n_rings_on_nwell_passes(tmp_path, capsys, covered):
    def draw(cell):
        if covered == "inner":
            deep_nfet(cell)
            outer_n_ring(cell, well=False)
        else:
            deep_nfet(cell, deep=DNWELL_AT + SHIFT, well=False)
            outer_n_ring(cell)

    status, out, err = run(capsys, write(tmp_path, "twice", (draw, {})))
    assert status == PASSED, out + err


@pytest.mark.parametrize("on_nwell", ["inner", "outer"])
def test_n_ring_on_nwell_off_the_edge_is_named(tmp_path, capsys, on_nwell):
    """Of two n+ rings, one has no n-well and the other's n-well is off the deep n-well edge."""
    def draw(cell):
        if on_nwell == "inner":
            deep_nfet(cell, deep=NWELL_OUT + GRID)
            outer_n_ring(cell, well=False)
        else:
            deep_nfet(cell, well=False)
            outer_n_ring(cell)

    status, out, _ = run(capsys, write(tmp_path, "apart", (draw, {})))
    assert status == FAILED
    assert failures(out, "apart") == ["ring_check: apart: nfet at (0.500, 1.000) um has no "
                                      "n-well ring on the edge of its deep n-well"]


@pytest.mark.parametrize("off_well", ["inner", "outer"])
def test_furthest_requirement_is_named(tmp_path, capsys, off_well):
    """Of two p+ rings, one leaves the deep n-well and the other has no n+ ring around it."""
    inner, outer = PTAP_IN, PTAP_IN + TAP + 0.6

    def draw(cell):
        fake_device(cell, 0.0, 0.0, "nfet")
        tap_ring(cell, kit.PSDM, *around(0.0, 0.0, inner))
        tap_ring(cell, kit.PSDM, *around(0.0, 0.0, outer))
        deep = db.Region(db.Box(*(um(v) for v in around(0.0, 0.0, outer + TAP + 0.5))))
        if off_well == "inner":
            notch = db.Box(um(DIFF_W + inner), um(0.5), um(DIFF_W + inner + TAP + 0.2), um(1.5))
        else:
            deep = db.Region(db.Box(*(um(v) for v in around(0.0, 0.0, inner + TAP + 0.2))))
            notch = db.Box()
        cell.shapes(cell.layout().layer(*kit.DNWELL)).insert(deep - db.Region(notch))

    status, out, _ = run(capsys, write(tmp_path, "notch", (draw, {})))
    assert status == FAILED
    assert "has no closed n+ tap ring around its p+ tap ring" in out


@pytest.mark.parametrize("order", ["good_first", "bad_first"])
def test_worst_file_sets_the_exit_status(tmp_path, capsys, order):
    good = write(tmp_path, "good", (substrate_nfet, {}))
    bad = write(tmp_path, "bad", (substrate_nfet, {"gap": GRID}))
    missing = tmp_path / "missing.gds"
    pair = [good, bad] if order == "good_first" else [bad, good]
    status, out, _ = run(capsys, *pair)
    assert status == FAILED
    assert "ring_check: good: 1 device" in out and "ring_check: bad: nfet" in out
    trio = [bad, missing] if order == "good_first" else [missing, bad]
    status, _, err = run(capsys, *trio)
    assert status == UNUSABLE
    assert str(missing) in err


# -----------------------------------------------------------------------------
# Inputs that cannot be checked
# -----------------------------------------------------------------------------

def two_top_cells(path):
    layout = db.Layout()
    layout.dbu = DBU
    for name in ("left", "right"):
        substrate_nfet(layout.create_cell(name))
    layout.write(str(path))


def no_cells(path):
    layout = db.Layout()
    layout.write(str(path))


def no_devices(path):
    """A ring around a diffusion that poly only touches."""
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell("rings")
    tap_ring(cell, kit.PSDM, 0.0, 0.0, 5.0, 5.0)
    rect(cell, kit.DIFF, 1.0, 1.0, 2.0, 3.0)
    rect(cell, kit.NSDM, 0.875, 0.875, 2.125, 3.125)
    rect(cell, kit.POLY, 2.0, 0.8, 2.5, 3.2)
    layout.write(str(path))


@pytest.mark.parametrize("make, says", [
    (None, "no such file"),
    (lambda path: path.write_text("translinear_quad\n"), "not a GDS stream file"),
    (lambda path: path.write_bytes(b""), "empty file"),
    (lambda path: path.write_bytes(ring_check.GDS_HEADER + b"\x02\x58\x00\x06"), "unreadable GDS"),
    (no_cells, "no cells"),
    (two_top_cells, "2 top cells (left, right), one expected"),
    (no_devices, "cell rings has no MOS device"),
], ids=["missing", "garbled", "empty", "truncated", "no_cells", "two_tops", "no_devices"])
def test_unusable_input_fails(tmp_path, capsys, make, says):
    path = tmp_path / "input.gds"
    if make:
        make(path)
    status, out, err = run(capsys, path)
    assert status == UNUSABLE
    assert not out
    assert err.startswith(f"ring_check: {path}: {says}")
    assert len(err.splitlines()) == 1


def test_command_line_exit_status(tmp_path):
    good = write(tmp_path, "good", (pfet, {}))
    bad = write(tmp_path, "bad", (pfet, {"gap": GRID}))
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    command = [sys.executable, "-m", "ensemble_loops.flow.ring_check"]
    for paths, status in (([good], PASSED), ([good, bad], FAILED), ([], UNUSABLE)):
        done = subprocess.run(command + [str(path) for path in paths], env=environment,
                              capture_output=True, text=True, cwd=tmp_path)
        assert done.returncode == status, done.stdout + done.stderr


# -----------------------------------------------------------------------------
# Cells placed in a block
# -----------------------------------------------------------------------------

# layers of the passives alone
POLY_RES = (66, 13)
RPM      = (86, 20)
CAPM     = (89, 44)
MET4     = (71, 20)


def passives(cell):
    """A poly resistor with its implants and a MIM capacitor, neither a MOS device."""
    rect(cell, kit.POLY, 0.0, 0.0, 0.35, 10.0)
    rect(cell, POLY_RES, 0.0, 2.0, 0.35, 8.0)
    for pair in (kit.PSDM, RPM):
        rect(cell, pair, -0.2, -0.2, 0.55, 10.2)
    for y in (0.5, 9.33):
        rect(cell, kit.LICON, 0.09, y, 0.26, y + 0.17)
    rect(cell, kit.MET3, 3.0, 0.0, 13.0, 10.0)
    rect(cell, CAPM, 3.5, 0.5, 12.5, 9.5)
    rect(cell, MET4, 3.5, 0.5, 12.5, 9.5)


def block(folder, bad=None):
    """Devices in subcells placed mirrored, rotated and moved, one ring in the top cell.

    The quad's deep n-well nfet is mirrored about x to (30.5, 39.0), the array's
    pfet turned by 90 degrees to (59.0, 10.5), and the substrate nfet moved to
    (0.5, 61.0) inside a ring drawn in the top cell. bad opens one of the rings.
    """
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("block")
    cells = {name: layout.create_cell(name) for name in ("quad", "array", "substrate", "passives")}
    deep_nfet(cells["quad"], n_gap=GRID if bad == "quad" else 0.0)
    pfet(cells["array"], gap=GRID if bad == "array" else 0.0)
    fake_device(cells["substrate"], 0.0, 0.0)
    tap_ring(top, kit.PSDM, *around(0.0, 60.0, PTAP_IN), gap=GRID if bad == "substrate" else 0.0)
    passives(cells["passives"])

    places = {
        "quad":      db.Trans(db.Trans.M0, db.Vector(um(30.0), um(40.0))),
        "array":     db.Trans(db.Trans.R90, db.Vector(um(60.0), um(10.0))),
        "substrate": db.Trans(db.Vector(0, um(60.0))),
        "passives":  db.Trans(db.Trans.M0, db.Vector(um(90.0), um(20.0))),
    }
    for name, trans in places.items():
        top.insert(db.CellInstArray(cells[name].cell_index(), trans))
    path = Path(folder) / "block.gds"
    layout.write(str(path))
    return path


def test_block_of_placed_cells_passes(tmp_path, capsys):
    status, out, err = run(capsys, block(tmp_path))
    assert status == PASSED, out + err
    assert out == "ring_check: block: 3 devices, 2 p+ tap rings, 2 n+ tap rings\n"


@pytest.mark.parametrize("bad, line", [
    ("quad", "nfet at (30.500, 39.000) um has no closed n+ tap ring around its p+ tap ring"),
    ("array", "pfet at (59.000, 10.500) um is not inside a closed n+ tap ring"),
    ("substrate", "nfet at (0.500, 61.000) um is not inside a closed p+ tap ring"),
])
def test_open_ring_in_a_placed_cell_is_named(tmp_path, capsys, bad, line):
    status, out, _ = run(capsys, block(tmp_path, bad))
    assert status == FAILED
    assert failures(out, "block") == [f"ring_check: block: {line}"]


@pytest.mark.magic
def test_generated_passives_are_no_devices(tmp_path, capsys):
    from ensemble_loops.flow import layout as lay
    from ensemble_loops.flow.magic import draw_device

    layout = lay.new_layout()
    top = layout.create_cell("passives")
    substrate_nfet(top, x=-10.0)
    generators = [
        ("sky130_fd_pr__res_xhigh_po_0p35", "resistor",
         {"w": 0.35, "l": 20.0, "m": 1, "nx": 2, "snake": 0, "guard": 0, "full_metal": 1}),
        ("sky130_fd_pr__cap_mim_m3_1", "capacitor", {"w": 10.0, "l": 10.0, "nx": 1}),
    ]
    for offset, (device, name, params) in enumerate(generators):
        gds = draw_device(device, name, params, tmp_path / name)
        cell = lay.import_gds(layout, gds, name)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(um(30.0 * offset), 0))))
    path = tmp_path / "passives.gds"
    layout.write(str(path))
    status, out, err = run(capsys, path)
    assert status == PASSED, out + err
    assert out == "ring_check: passives: 1 device, 1 p+ tap ring, 0 n+ tap rings\n"


# -----------------------------------------------------------------------------
# The ring_deleted fault
# -----------------------------------------------------------------------------

def delete_rings(path, cell):
    return subprocess.run([sys.executable, str(FAULT), str(path), cell], capture_output=True,
                          text=True)


def test_fault_on_a_drawn_layout(tmp_path, capsys):
    path = write(tmp_path, "drawn", (deep_nfet, {}), (pfet, {"x": 20.0}))
    assert run(capsys, path)[0] == PASSED
    done = delete_rings(path, "drawn")
    assert done.returncode == 0, done.stderr
    status, out, _ = run(capsys, path)
    assert status == FAILED
    assert failures(out, "drawn") == [
        "ring_check: drawn: nfet at (0.500, 1.000) um is not inside a closed p+ tap ring",
        "ring_check: drawn: pfet at (20.500, 1.000) um is not inside a closed n+ tap ring"]


def test_fault_only_in_the_named_cell(tmp_path, capsys):
    path = block(tmp_path)
    assert run(capsys, path)[0] == PASSED
    done = delete_rings(path, "quad")
    assert done.returncode == 0, done.stderr
    status, out, _ = run(capsys, path)
    assert status == FAILED
    assert failures(out, "block") == [
        "ring_check: block: nfet at (30.500, 39.000) um is not inside a closed p+ tap ring"]


def shared_tapped_cell(folder):
    """A ringed device placed both in quad and, outside it, in top."""
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("top")
    quad = layout.create_cell("quad")
    ringed = layout.create_cell("ringed")
    substrate_nfet(ringed)
    quad.insert(db.CellInstArray(ringed.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(quad.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(ringed.cell_index(), db.Trans(db.Vector(um(20.0), 0))))
    layout.write(str(Path(folder) / "block.gds"))


def untapped(folder):
    write(folder, "block", (fake_device, {"x": 0.0, "y": 0.0}))


@pytest.mark.parametrize("draw, cell, says", [
    (block, "rows", "{path} holds no cell rows"),
    (untapped, "block", "cell block in {path} holds no tap shapes"),
    (block, "passives", "cell passives in {path} holds no tap shapes"),
    (shared_tapped_cell, "quad", "cell ringed under quad is also placed in top"),
    (None, "quad", "{path}: no such file"),
], ids=["absent", "untapped", "passives", "shared", "missing"])
def test_fault_refused(tmp_path, draw, cell, says):
    path = tmp_path / "block.gds"
    if draw:
        draw(tmp_path)
    before = path.read_bytes() if path.exists() else None
    done = delete_rings(path, cell)
    assert done.returncode != 0
    assert done.stderr.strip() == "ring_deleted: " + says.format(path=path)
    assert (path.read_bytes() if path.exists() else None) == before


def test_fault_without_its_cell_argument(tmp_path):
    path = write(tmp_path, "drawn", (pfet, {}))
    done = subprocess.run([sys.executable, str(FAULT), str(path)], capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stderr.startswith("ring_deleted: usage: ")


# -----------------------------------------------------------------------------
# Built primitives
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    from ensemble_loops.primitives.guard_ring import GuardRing
    from ensemble_loops.primitives.translinear_quad import TranslinearQuad

    folder = tmp_path_factory.mktemp("built")
    quad, _ = TranslinearQuad.from_file(ROOT / "params" / "translinear_quad.toml").build(folder)
    ring, _ = GuardRing.from_file(ROOT / "params" / "guard_ring.toml").build(folder)
    return quad, ring


@pytest.mark.magic
def test_built_quad_and_ring_pass(built, capsys):
    status, out, err = run(capsys, *built)
    assert status == PASSED, out + err
    assert out.splitlines()[1] == "ring_check: guard_ring: 1 device, 1 p+ tap ring, 1 n+ tap ring"


@pytest.mark.magic
def test_fault_on_the_built_quad(built, tmp_path, capsys):
    copy = tmp_path / "translinear_quad.gds"
    shutil.copy(built[0], copy)
    assert delete_rings(copy, "translinear_quad").returncode == 0
    status, out, _ = run(capsys, copy)
    assert status == FAILED
    lines = failures(out, "translinear_quad")
    assert len(lines) == 12 and all(line.startswith("ring_check: translinear_quad: nfet at ") and
                         line.endswith(" um is not inside a closed p+ tap ring") for line in lines)


@pytest.mark.magic
def test_built_shared_well_passes(tmp_path, capsys):
    from ensemble_loops.primitives.guard_ring import GuardRing

    gds, _ = GuardRing.from_file(ROOT / "tests" / "cases" / "ring_shared.toml").build(tmp_path)
    status, out, err = run(capsys, gds)
    assert status == PASSED, out + err
    assert out == "ring_check: guard_ring: 3 devices, 3 p+ tap rings, 1 n+ tap ring\n"


@pytest.mark.magic
@pytest.mark.parametrize("model, ring", [(kit.NFET_5V, "ptap"), (kit.PFET_5V, "nwell")])
def test_generated_device_in_each_ring(tmp_path, capsys, model, ring):
    from ensemble_loops.flow import device
    from ensemble_loops.flow import layout as lay
    from ensemble_loops.primitives.guard_ring import GuardRing

    layout = lay.new_layout()
    generated = device.generate(layout, 2.0, 1.0, 2, tmp_path, model)
    cell = layout.create_cell(ring)
    device.place(cell, generated, 0.0, 0.0)
    x1, y1, x2, y2 = (0.0, 0.0, *device.outline(2.0, 1.0, 2, model))
    GuardRing.draw(cell, x1, y1, x2, y2, ring)
    path = tmp_path / f"{ring}.gds"
    layout.write(str(path))
    status, out, err = run(capsys, path)
    assert status == PASSED, out + err
