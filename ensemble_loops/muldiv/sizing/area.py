# -----------------------------------------------------------------------------
# area.py   Area estimate from the device outlines
# -----------------------------------------------------------------------------

import math
from dataclasses import replace

from ...flow import device as dev
from ...flow import kit
from ...primitives import guard_ring as ring
from ...primitives import translinear_quad as quad_cell
from ..calibration import BITS
from ..design import quad_params
from .figure import Figure

PACKING     = 3.0         # plain devices: outline times this, for spacing and wiring
ARRAY_PACK  = 2.0         # mirror array units, with dummies at the row ends
RES_PITCH   = 2.0         # um, one strip of the serpentine resistor
MIM_SPACE   = 2.0         # um, around each MIM capacitor
ROUTING     = 1.25        # whole block, for the wiring between groups


def device_box(geometry):
    return dev.outline(geometry.w / geometry.nf, geometry.l, geometry.nf)


def island(geometry):
    """Pitch area of one device in its own deep n-well ring."""
    width, height = quad_cell.clear_box(*device_box(geometry))
    grow = 2 * ring.DNWELL_EDGE + kit.DNWELL_SPACE
    return (width + grow) * (height + grow)


def quad_area(design):
    """Outline of the quad cell, as the translinear_quad generator places it."""
    width, height = quad_cell.TranslinearQuad(quad_params(design)).size()
    return width * height


def area_budget(design, limit):
    plain = lambda geometry, count=1: count * math.prod(device_box(geometry)) * PACKING
    sink_group = replace(design.sink, nf=design.tail_units, w=design.sink.w * design.tail_units)
    reference = replace(design.sink, nf=design.ratio, w=design.sink.w * design.ratio)
    units = design.inputs + design.base + sum(BITS)
    groups = [
        ("quad, four devices in two units each, with dummies in shared rings",
         quad_area(design)),
        ("followers FA and FC, each in its own deep n-well", 2 * island(design.follower)),
        ("cascode NK and the stack under its gate, each in its own deep n-well",
         island(design.ncascode) + design.stack_count * island(design.stack)),
        ("reference NR2 in its own deep n-well", island(reference)),
        ("sinks NA and NC, NR1, NP, start-up and inverter nfets",
         plain(sink_group, 2) + plain(design.sink, 2) + plain(design.hold)
         + plain(design.switch, 1 + len(BITS))),
        (f"mirror and DAC array, {units} units", units * math.prod(device_box(design.unit))
         * ARRAY_PACK),
        ("cascodes, bias pfets, start-up stack, and the pass, pull-up and inverter pfets",
         plain(design.pcascode, 2) + plain(design.pbias, 2) + plain(design.pdiode)
         + plain(design.pstack) + plain(design.pstart, design.start_stack)
         + plain(design.unit, 3 * len(BITS))),
        ("reference resistor", design.squares * design.res_width * RES_PITCH),
        ("MIM capacitors on the I_A and I_C pins", 2 * (design.pin_cap + MIM_SPACE) ** 2),
    ]
    subtotal = sum(area for _, area in groups)
    value = subtotal * ROUTING
    return [Figure("area", "layout", value, limit, "um2")], groups, subtotal

