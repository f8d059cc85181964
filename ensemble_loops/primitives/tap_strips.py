# -----------------------------------------------------------------------------
# tap_strips.py   Tap rings joined into shared strips
# -----------------------------------------------------------------------------

import klayout.db as db

from ..flow import kit
from ..flow import layout as lay

# Taps closer than this are joined into one, which keeps both the taps
# (diff/tap.3) and their implants (nsdm.1, 0.38 um) apart.
TAP_JOIN  = 0.38 + 2 * kit.IMPLANT_OVER_TAP
CUT_SPACE = 0.19        # ct.2, the wider of licon and mcon spacing
BUCKET    = 1000        # dbu, side of the squares that sort the cuts


def ring_cuts(box):
    """Cut boxes (dbu) of one tap ring, placed as lay.tap_ring places them."""
    layout = lay.new_layout()
    scratch = layout.create_cell("cuts")
    lay.cut_ring(scratch, kit.LICON, *box, kit.TAP_WIDTH, kit.CONTACT, kit.CUT_PITCH)
    return [shape.box for shape in scratch.shapes(lay.layer(layout, kit.LICON)).each()]


def draw_strips(cell, rings, implant=kit.NSDM):
    """Tap rings of the given outer boxes (um), joined where they meet, with their cuts."""
    width = kit.TAP_WIDTH
    join = lay.to_dbu(TAP_JOIN / 2)
    outer = db.Region([lay.um_box(*box) for box in rings]).merged().sized(join).sized(-join)
    inner = db.Region([lay.um_box(x1 + width, y1 + width, x2 - width, y2 - width)
                       for x1, y1, x2, y2 in rings]).merged()
    tap = outer - inner

    layout = cell.layout()
    for pair in (kit.TAP, kit.LI, kit.MET1):
        cell.shapes(lay.layer(layout, pair)).insert(tap)
    cell.shapes(lay.layer(layout, implant)).insert(tap.sized(lay.to_dbu(kit.IMPLANT_OVER_TAP)))

    # Where two rings share a strip their cuts fall at different places along
    # it, so a cut closer than the spacing to one already kept is dropped.
    space = lay.to_dbu(CUT_SPACE)
    kept, buckets = [], {}
    for box in rings:
        for cut in ring_cuts(box):
            column, row = cut.left // BUCKET, cut.bottom // BUCKET
            reach = cut.enlarged(space - 1, space - 1)
            near = [other for dx in (-1, 0, 1) for dy in (-1, 0, 1)
                    for other in buckets.get((column + dx, row + dy), [])]
            if any(reach.overlaps(other) for other in near):
                continue
            kept.append(cut)
            buckets.setdefault((column, row), []).append(cut)

    for pair in (kit.LICON, kit.MCON):
        shapes = cell.shapes(lay.layer(layout, pair))
        for cut in kept:
            shapes.insert(cut)
    return tap
