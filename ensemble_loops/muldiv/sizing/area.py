# -----------------------------------------------------------------------------
# area.py   Block outline from every cell's predicted size
# -----------------------------------------------------------------------------

import math
import re

from ...flow import device as dev
from ...flow import kit
from ...flow import layout as lay
from ...flow.curves import MODELS
from ...flow.spice_run import SizingError
from ...primitives import guard_ring as ring
from ...primitives.translinear_quad import TranslinearQuad
from ...primitives.trim_dac import TrimDac
from .. import design as block
from ..calibration import BITS
from ..design import quad_params
from ..schematic import cells as schematic_cells
from . import floorplan, packing
from .figure import Figure
from .floorplan import Cell
from .shapes import (DEVICE_GAP, MIM_SURROUND, MIM_TAB, RES_SPACE, Part, deep_wells, mim_size,
                     own_wells, resistor_cells, ring_cells, rows_text)
from .tables import FIGURE_HEADER, figure_rows, table

TARGET = 27000.0     # um2, the design's own target for the outline

# -----------------------------------------------------------------------------
# Cells of the block
# -----------------------------------------------------------------------------

SHARED_WELL = ("MFA", "MFC", "MNK", "MNK1", "MNK2", "MNK3", "MNR2")   # a p-well hole each
SUBSTRATE   = ("MNA", "MNC", "MNR1", "MNP", "MNS2", "MNS3")          # one p+ tap ring
OUTPUT      = ("cascode_mirror", "trim_dac")                         # the output array's cells
CAPACITORS  = ("C1", "C2")

# the gate-line buffer's pair shares the deep n-well, its tail the substrate ring
BUFFER_WELL      = ("MNB1", "MNB2")
BUFFER_SUBSTRATE = ("MNT",)
BUFFER_CAPACITOR = ("C3",)
BUFFER_RESISTOR  = "R2"

# The mirror and DAC cells that the output array replaces, as their size()
# gave them for the block's units of 0.5 um by 8 um, and their ports. Another
# design scales their area by its units' outline.
TRIM = tuple(f"TRIM{index}" for index in range(len(BITS)))
TWO_CELLS = (
    # cell,            width,   height, units,          ports
    ("cascode_mirror", 181.79,  26.885, 135,            ("VDD", "G", "CP", "Q", "OUT")),
    ("trim_dac",       154.375, 36.135, 120 + sum(BITS), ("VDD", "VSS", "G", "Q") + TRIM),
)
TWO_CELL_UNIT = (0.5, 8.0)

VECTOR = re.compile(r"(\w+)\[(\d+):0\]")


def elements(design):
    """Every element of the muldiv schematic by name, with its count of units."""
    muldiv = next(cell for cell in schematic_cells(design) if cell.name == "muldiv")
    found = {}
    for element in muldiv.elements:
        match = VECTOR.fullmatch(element.name)
        name, count = (match[1], int(match[2]) + 1) if match else (element.name, 1)
        found[name] = (element, count)
    return found


def parts_of(found):
    parts = {}
    for name, (element, count) in found.items():
        if element.kind not in MODELS:
            continue
        fingers = int(element.attrs["nf"])
        parts[name] = Part(name, MODELS[element.kind],
                           round(float(element.attrs["W"]) / fingers, 6),
                           float(element.attrs["L"]), fingers * count,
                           frozenset(element.nets.values()), element.nets["B"])
    return parts


# -----------------------------------------------------------------------------
# Cells of their own
# -----------------------------------------------------------------------------

def output_cells(design, found, one_array):
    names = tuple(name for name, (element, _) in found.items() if element.kind in OUTPUT)
    ports = {port: net for name in names for port, net in found[name][0].nets.items()}
    nets = frozenset(ports.values())
    if one_array:
        array = TrimDac(block.array_params(design))
        rows = len(array.params["order"])
        return [Cell("output array", *array.size(), "nwell", nets, names, len(array.ports),
                     rows_text(rows))]

    def unit_area(w, l):
        return math.prod(dev.outline(w, l, 1, kit.PFET_5V))

    units = {"cascode_mirror": design.inputs, "trim_dac": design.base + sum(BITS)}
    cells = []
    for cell, width, height, recorded, own in TWO_CELLS:
        scale = math.sqrt(units[cell] * unit_area(design.unit.w, design.unit.l)
                          / (recorded * unit_area(*TWO_CELL_UNIT)))
        members = tuple(name for name in names if found[name][0].kind == cell)
        cells.append(Cell(cell, lay.snap(width * scale), lay.snap(height * scale), "nwell",
                          {ports[port] for port in own if port in ports}, members, len(own)))
    return cells


# -----------------------------------------------------------------------------
# Block
# -----------------------------------------------------------------------------

def block_cells(design, one_array=True, shared=True, holes=(), capacitors=()):
    """Every cell of the block as the tuple of its shapes, with extra Parts in the deep
    n-well and extra MIM capacitors as (name, side, nets)."""
    found = elements(design)
    parts = parts_of(found)
    try:
        params = quad_params(design)
        quad = Cell("quad", *TranslinearQuad(params).size(), "deep_nwell",
                    found["x1"][0].nets.values(), ("x1",), len(TranslinearQuad(params).ports))
        buffer = design.buffered
        wells = [parts[name] for name in SHARED_WELL + BUFFER_WELL * buffer] + list(holes)
        substrate = [parts[name] for name in SUBSTRATE + BUFFER_SUBSTRATE * buffer]
        caps = [(name, float(found[name][0].attrs["W"]), found[name][0].nets.values())
                for name in CAPACITORS + BUFFER_CAPACITOR * buffer] + list(capacitors)
        resistor = found["R1"][0]
        lead = found[BUFFER_RESISTOR][0] if buffer else None
    except KeyError as error:
        raise SizingError(f"the muldiv schematic has no element {error}")
    pfets = [part for part in parts.values() if part.model == kit.PFET_5V]

    cells = [(quad,), *((cell,) for cell in output_cells(design, found, one_array)),
             deep_wells(wells, shared),
             ring_cells("substrate nfets", substrate, "ptap"),
             ring_cells("bias pfets", [part for part in pfets if part.body == "VDD"], "nwell")]
    stack = [part for part in pfets if part.body != "VDD"]
    if stack:
        cells.append(own_wells("start-up stack", stack))
    cells += [(Cell(name, *mim_size(side), "mim", nets, (name,)),) for name, side, nets in caps]
    tallest = max(shape.height for shapes in cells for shape in shapes[:1])
    cells.append(resistor_cells(design, tallest, resistor.nets.values()))
    if lead is not None:
        cells.append(resistor_cells(design, tallest, lead.nets.values(), BUFFER_RESISTOR,
                                    design.lead_squares))

    held = [member for shapes in cells for member in shapes[0].members]
    wanted = set(found) | {part.name for part in holes} | {name for name, _, _ in capacitors}
    for name in sorted(wanted | set(held)):
        if held.count(name) != 1 or name not in wanted:
            raise SizingError(f"{name} lies in {held.count(name)} cells of the floorplan, and "
                              f"every element of the muldiv schematic must lie in exactly one")
    return tuple(cells)


def block_plan(design, **options):
    """Floorplan of the block of least outline."""
    return packing.arrange(block_cells(design, **options))


def quad_area(design):
    return math.prod(TranslinearQuad(quad_params(design)).size())


def area_budget(design, limit):
    plan = block_plan(design)
    subtotal = sum(cell.area for cell in plan.cells)
    return [Figure("area", "layout", plan.area, limit, "um2")], plan, subtotal


# -----------------------------------------------------------------------------
# Datasheet section
# -----------------------------------------------------------------------------

WELL_NAMES = {"deep_nwell": "deep n-well", "nwell": "n-well", "ptap": "p+ tap",
              "poly": "resistor implant", "mim": "MIM bottom plate"}


def um(value):
    return f"{value:.2f} um"


def spacing_rows():
    rows = [("deep n-well and deep n-well", ("deep_nwell", "deep_nwell"),
             f"dnwell.2, {kit.DNWELL_SPACE:g} um between deep n-wells "
             f"{kit.NWELL_OVER_DNWELL:g} um inside their n-well rings"),
            ("deep n-well and n-well", ("deep_nwell", "nwell"),
             f"nwell.7, {floorplan.DNWELL_TO_NWELL:g} um from the deep n-well"),
            ("n-well and n-well", ("nwell", "nwell"), "nwell.8, n-wells of different nets"),
            ("MIM bottom plate and any", ("mim", "ptap"), "capm.2b, bottom plate to other metal 3"),
            ("resistor and resistor", ("poly", "poly"),
             f"urpm.2, {floorplan.URPM_SPACE:g} um between resistor implants"),
            ("any other pair", ("ptap", "poly"), "hvi.2a")]
    return [(name, um(floorplan.gap(*pair)), text) for name, pair, text in rows]


def stack_text(stack):
    return " over ".join(placed.cell.name + (" (mirrored)" if placed.flipped else "")
                         for placed in stack)


def area_text(design, figures, plan, subtotal):
    out = []
    out.append("The block's outline is assembled from the predicted size of every cell, before "
               "anything is drawn. The quad and the output array take the size() of their "
               "primitives. Every other device sits in a guard ring whose clear box comes from "
               "the outlines of Magic's generator, with the quad's room for a gate via, and "
               f"devices that share a ring stand {DEVICE_GAP:g} um apart.\n")
    rows = [(cell.name, ", ".join(cell.members), WELL_NAMES[cell.well], cell.shape or "fixed",
             f"{um(cell.width)} by {um(cell.height)}", f"{cell.area:.0f} um2")
            for cell in plan.cells]
    out.append(table("The cells are listed below in the shape that the floorplan takes, with "
                     "the elements of the schematic that each holds.",
                     ("cell", "contents", "outer well", "shape", "size", "area"),
                     rows + [("sum", "", "", "", "", f"{subtotal:.0f} um2")]))

    reach = ring.MAX_SHORT_SIDES["ptap"]
    out.append("A cell of several devices takes one of a few shapes. The substrate nfets and "
               "the bias pfets stand in one or more rows of their ring, and a shape is kept "
               f"only where the shorter side of its clear box is at most {reach:g} um, within "
               "the latch-up reach of the ring's tap. The followers, NK, its stack and NR2 "
               "each take a p-well hole, and the holes share one deep n-well in rows at "
               f"{ring.STRIP:g} um from hole to hole. Each pfet of the start-up stack but the "
               "first has its body on its own source, so each takes an n-well ring of its own, "
               f"and the rings stand in rows {floorplan.gap('nwell', 'nwell'):g} um apart. The "
               "resistor is folded into the fewest fingers that stand beside the tallest cell, "
               f"or into up to twice as many, {RES_SPACE:g} um apart as Magic's generator draws "
               f"them. The bottom plate of each MIM capacitor reaches {MIM_SURROUND:g} um past "
               f"it with a {MIM_TAB:g} um contact strip on one side.\n")

    room = floorplan.pin_room(Cell("pins", 100.0, 1.0, "nwell", pins=1))
    out.append("Every cell is wired in metal 1 to metal 3, and only the MIM capacitor's top "
               "plate carries metal 4, so the wiring between cells runs in metal 4 and metal 5 "
               "over them, and in metal 5 alone over a capacitor. The quad and the output array "
               "bring their ports out as metal 2 pins along their upper edge, and either may be "
               "mirrored so that its pins face down. Past such an edge a line of via stacks "
               f"from metal 4 down to the pins takes one track at {floorplan.TRACK_PITCH:g} um "
               "pitch, and a second track keeps their metal 3 pads 0.3 um (met3.2) from metal "
               f"3 across the gap, {room:g} um in all. A further line is added where the pins "
               "do not fit along the cell at that pitch. No rule relates metal to the wells, so "
               "the vias stand within the spacing of the wells, and a gap takes the larger of "
               "the two. Pins that face the outline's edge add their room to the outline.\n")

    out.append(table("Neighbours stand apart by the spacing of their outer wells below, from "
                     "outline to outline. The quad counts as a deep n-well cell, though its "
                     "substrate tap lies between its deep n-well and its outline.",
                     ("outer wells", "spacing", "rule"), spacing_rows()))

    rows = []
    for index, row in enumerate(plan.rows):
        band = plan.width * row.height
        cells = sum(cell.area for cell in row.cells)
        above = (um(plan.gaps[index].width) if index < len(plan.gaps) else "none")
        rows.append((index + 1, "; ".join(stack_text(stack) for stack in row.stacks),
                     um(row.width), um(row.height), f"{cells:.0f} um2", f"{band - cells:.0f} um2",
                     above))
    out.append(table(f"The cells stand in rows. A row holds stacks side by side, and a stack "
                     f"holds up to {packing.STACK_LIMIT} cells one above another. Each cell "
                     "keeps the spacing of its well from every cell below it in its stack, each "
                     "stack from every well of the stacks before it in its row, and each row "
                     "from every well of the rows below it. The search weighs every shape and "
                     "mirror image of each cell, every order of the cells in a stack, and every "
                     "sequence of stacks in a row no wider than the widest cell and of rows, "
                     "spacing each from its neighbour, and its best plans are then placed in "
                     "full and the least outline kept. The rows are listed below, bottom first, "
                     "each stack from its lowest cell, with the area of the cells and the rest "
                     "of the row's band of the outline.",
                     ("row", "stacks", "width", "height", "cells", "empty", "gap above"), rows))

    gaps = plan.width * (sum(found.width for found in plan.gaps) + plan.bottom + plan.top)
    empty = plan.area - subtotal - gaps
    target = Figure("area", "design target", plan.area, TARGET, "um2")
    out.append(table(f"The predicted outline is {um(plan.width)} by {um(plan.height)}, and the "
                     f"cells cover {100 * subtotal / plan.area:.0f} % of it. The gaps between "
                     f"rows take {gaps:.0f} um2 and the empty corners of the rows {empty:.0f} "
                     "um2. Against the area row and the design's own target (architecture, "
                     "Section 1.3) it gives the figures below.", FIGURE_HEADER,
                     figure_rows(figures + [target], 0)))
    return "\n".join(out)
