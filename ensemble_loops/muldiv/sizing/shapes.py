# -----------------------------------------------------------------------------
# shapes.py   Shapes of the block's cells of several devices
# -----------------------------------------------------------------------------

import math
from dataclasses import dataclass

from ...flow import device as dev
from ...flow import kit
from ...flow import layout as lay
from ...flow.params import ParameterError
from ...flow.spice_run import SizingError
from ...primitives import guard_ring as ring
from ...primitives.translinear_quad import clear_box
from . import floorplan
from .floorplan import Cell

DEVICE_GAP  = 0.30    # between clear boxes in one ring, as in the mirror's rows

# xhigh_po resistor of 0.35 um, folded into fingers as Magic's generator draws them
RES_HEAD     = 2.08    # contact head beyond the body, at each end
RES_SPACE    = 0.48    # between fingers (poly.9; poly.2 alone allows 0.21)
RES_IMPLANT  = 0.46    # resistor implant beyond the outer fingers
RES_END      = 0.20    # and beyond the heads
RES_GRID     = 0.01    # the generator rounds a finger's length to this

# cap_mim_m3_1 as Magic's generator draws it
MIM_SURROUND = 0.20    # bottom plate beyond the capacitor (capm.3 asks 0.14)
MIM_TAB      = 1.46    # contact strip of the bottom plate, on one side


@dataclass(frozen=True)
class Part:
    """One device of the schematic, its units drawn as the fingers of one device."""

    name: str
    model: str
    finger_w: float
    l: float
    fingers: int
    nets: frozenset
    body: str

    def clear_box(self):
        return clear_box(*dev.outline(self.finger_w, self.l, self.fingers, self.model))


def geometry_part(name, geometry, nets, body):
    return Part(name, geometry.model, round(geometry.w / geometry.nf, 6), geometry.l,
                geometry.nf, frozenset(nets), body)


def nets_of(parts):
    return frozenset().union(*(part.nets for part in parts))


def snap_up(value, grid=kit.GRID):
    return lay.snap(math.ceil(value / grid - 1e-6) * grid)


# -----------------------------------------------------------------------------
# Rings and wells
# -----------------------------------------------------------------------------

def packed(items, space, count):
    """Items (key, width, height) in count rows at space, widest first, each into the
    shortest row; the rows, or None where a row stays empty."""
    rows = [[] for _ in range(count)]
    for item in sorted(items, key=lambda item: (-item[1], -item[2])):
        min(rows, key=lambda row: row_length(row, space)).append(item)
    return rows if all(rows) else None


def row_length(row, space):
    return sum(width for _, width, _ in row) + space * max(len(row) - 1, 0)


def grid(sizes, space, count):
    """Boxes (width, height) packed into count rows; the size of the whole, or None
    where a row stays empty."""
    rows = packed([(None, width, height) for width, height in sizes], space, count)
    if rows is None:
        return None
    return (lay.snap(max(row_length(row, space) for row in rows)),
            lay.snap(sum(max(h for _, _, h in row) for row in rows) + space * (count - 1)))


def rows_text(count, of=""):
    return f"{count} row{'' if count == 1 else 's'}{f' of {of}' if of else ''}"


def ring_cells(name, parts, kind):
    """One shape of the ring for each row count of its devices within the latch-up reach
    of its tap."""
    boxes = [part.clear_box() for part in parts]
    shapes = []
    for count in range(1, len(parts) + 1):
        box = grid(boxes, DEVICE_GAP, count)
        if box is None or min(box) > ring.MAX_SHORT_SIDES[kind] + 1e-9:
            continue
        shapes.append(Cell(name, *ring_size(kind, *box), kind, nets_of(parts),
                           tuple(part.name for part in parts), shape=rows_text(count)))
    if not shapes:
        raise SizingError(f"{', '.join(part.name for part in parts)} fit in no {kind} ring "
                          f"within the latch-up reach of its tap")
    return tuple(shapes)


def ring_size(kind, width, height):
    """Outline of a guard ring around a clear box, as GuardRing.size() gives it."""
    try:
        ring.check_reach("clear box", width, height, kind=kind)
    except ParameterError as error:
        raise SizingError(f"{kind} ring: {error}")
    outer = ring.OUTERS[kind]
    return lay.snap(width + 2 * outer), lay.snap(height + 2 * outer)


def hole_rows(parts, count):
    """Outline of one deep n-well with a p-well hole for each part, in count rows one
    strip apart."""
    boxes = sorted(((part.clear_box(), part.name) for part in parts),
                   key=lambda item: (-item[0][0], item[1]))
    rows = [[] for _ in range(count)]
    for box, _ in boxes:
        min(rows, key=lambda row: sum(width for width, _ in row)).append(box)
    if not all(rows):
        raise SizingError(f"{len(parts)} holes fill no {count} rows")
    for width, height in (box for box, _ in boxes):
        try:
            ring.check_reach("hole", width, height)
        except ParameterError as error:
            raise SizingError(f"shared deep n-well: {error}")
    holes, y = [], 0.0
    for row in rows:
        holes += [(x, lay.snap(y), width, height) for x, _, width, height in ring.hole_row(row)]
        y += max(height for _, height in row) + ring.STRIP
    return ring.shared_size(holes)


def deep_wells(parts, shared):
    """The followers, NK, its stack and NR2 in one deep n-well, in each row count of its
    holes, or in a ring each, the rings in each row count."""
    nets = nets_of(parts) | {"VDD"}
    members = tuple(part.name for part in parts)
    if shared:
        return tuple(Cell("shared deep n-well", *hole_rows(parts, count), "deep_nwell", nets,
                          members, shape=rows_text(count, "holes"))
                     for count in range(1, len(parts) + 1))
    rings = [ring_size("deep_nwell", *part.clear_box()) for part in parts]
    space = floorplan.gap("deep_nwell", "deep_nwell")
    return tuple(Cell("deep n-well rings", *grid(rings, space, count), "deep_nwell", nets,
                      members, shape=rows_text(count, "rings"))
                 for count in range(1, len(parts) + 1))


def own_wells(name, parts):
    """An n-well ring for each pfet, the rings in each row count."""
    rings = [ring_size("nwell", *part.clear_box()) for part in parts]
    space = floorplan.gap("nwell", "nwell")
    return tuple(Cell(name, *grid(rings, space, count), "nwell", nets_of(parts),
                      tuple(part.name for part in parts), shape=rows_text(count, "rings"))
                 for count in range(1, len(parts) + 1))


# -----------------------------------------------------------------------------
# Resistor and capacitors
# -----------------------------------------------------------------------------

def resistor_fold(design, height, squares=None):
    """Fingers and body length of each (um) for a resistor no taller than height."""
    length = (design.squares if squares is None else squares) * design.res_width
    room = height - 2 * (RES_HEAD + RES_END)
    if room <= 0:
        raise SizingError(f"a resistor finger does not fit in {height:g} um")
    fingers = math.ceil(length / room - 1e-9)
    return fingers, snap_up(length / fingers, RES_GRID)


def finger_size(design, fingers, body):
    return (lay.snap(fingers * design.res_width + (fingers - 1) * RES_SPACE + 2 * RES_IMPLANT),
            lay.snap(body + 2 * (RES_HEAD + RES_END)))


def resistor_size(design, height):
    return finger_size(design, *resistor_fold(design, height))


def resistor_cells(design, height, nets, name="R1", squares=None):
    """A resistor in the fewest fingers that stand beside height, and in up to twice
    as many."""
    squares = design.squares if squares is None else squares
    least, _ = resistor_fold(design, height, squares)
    length = squares * design.res_width
    shapes = []
    for fingers in range(least, 2 * least + 1):
        body = snap_up(length / fingers, RES_GRID)
        shapes.append(Cell(name, *finger_size(design, fingers, body), "poly", nets, (name,),
                           shape=f"{fingers} fingers of {body:g} um"))
    return tuple(shapes)


def mim_size(side):
    return lay.snap(side + 2 * MIM_SURROUND + MIM_TAB), lay.snap(side + 2 * MIM_SURROUND)
