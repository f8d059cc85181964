# -----------------------------------------------------------------------------
# study.py   Levers of matching against speed, alone and together
# -----------------------------------------------------------------------------

import math
from dataclasses import dataclass, replace

from ...flow.curves import Geometry
from .. import model
from ..calibration import SEARCH, Search
from ..design import VDD, Design, block_design, equal_loop, pick_size
from ..operating_point import slope_at, solve
from .area import area_budget, block_plan
from .corners import CORNERS, GAIN_CORNERS, centred, trim_code
from .figure import worst
from .line import headroom_budget
from .mismatch import tail_level
from .settling import STEP, margin_budget, node_taus, settle_time, settling_budget
from .shapes import geometry_part
from .supply import supply_budget

# the landed design: four equal loop devices, 2 um by 2 um units, one pass
SQUARE_UNIT = Geometry("unit_square", "pfet", 2.0, 2.0, 1, 1e-9)
LANDED_BIAS = Geometry("pdiode_landed", "pfet", 0.5, 14.0, 1, 100e-9)
LANDED_FOLLOWER = Geometry("follower_landed", "nfet", 60.0, 1.0, 6, 800e-9)
LANDED = replace(equal_loop(Design(), *pick_size()), unit=SQUARE_UNIT, pdiode=LANDED_BIAS,
                 follower=LANDED_FOLLOWER, base=100, inputs=115, pin_cap=16.0,
                 search=Search(passes=1, weight=1.0, neighbour=False),
                 tail_units=14)

# larger unit of the buffer lever, and the follower that would drive the gate line
LARGE_UNIT = Geometry("unit_3", "pfet", 3.0, 3.0, 1, 1e-9)
BUFFER     = Geometry("buffer", "nfet", 20.0, 1.0, 2, 2e-6)
BUFFER_I   = 2e-6         # A, bias of the gate-line follower
BUFFER_PM  = 60.0         # degrees, at the highest loop current
LOOP_MAX   = 500e-9       # A


@dataclass
class Lever:
    name: str
    change: str
    design: Design
    buffered: bool = False


def levers(chosen):
    """Each lever alone on the landed design, then the chosen combination."""
    return [
        Lever("landed", "as landed", LANDED),
        Lever("search", "second pass of the trim search",
              replace(LANDED, search=replace(LANDED.search, passes=2))),
        Lever("aimed search", f"search aimed at ln k = -{SEARCH.weight:g} ln G, one pass and "
                              "a neighbour step", replace(LANDED, search=SEARCH)),
        Lever("span", "base leg of 140 units", replace(LANDED, base=140)),
        Lever("node by node", "A and B of 14 fingers a unit, C of 28, OUT of 7",
              replace(LANDED, fingers=(14, 14, 28, 7))),
        Lever("smaller OUT", "A and OUT of 8 fingers a unit", replace(LANDED, fingers=(8, 10, 10, 8))),
        Lever("cascode bias", "cascode bias diode of 0.5 um by 8 um",
              replace(LANDED, pdiode=chosen.pdiode)),
        Lever("unit shape", "unit of 0.5 um by 8 um", replace(LANDED, unit=chosen.unit)),
        Lever("unit area", "unit of 3 um by 3 um", replace(LANDED, unit=LARGE_UNIT)),
        Lever("buffer", "unit of 3 um by 3 um, gate line buffered",
              replace(LANDED, unit=LARGE_UNIT), buffered=True),
        Lever("followers", f"{chosen.tail_units} sink units under each follower, followers "
                           f"of {chosen.follower.w:g} um",
              replace(LANDED, follower=chosen.follower, tail_units=chosen.tail_units)),
        Lever("chosen", "the block's design", chosen),
    ]


def geometries():
    """Devices of every lever, for the curve sweep."""
    found = [LARGE_UNIT, BUFFER]
    for lever in levers(block_design()):
        found += lever.design.geometries()
    return list(dict.fromkeys(found))


# -----------------------------------------------------------------------------
# Gate-line buffer
# -----------------------------------------------------------------------------

def buffered_line(design, corner, point):
    """Nodes of the input leg when an nfet follower drives the gate line.

    The follower sits inside the input leg's loop, which integrates on the
    follower's gate. For the loop to keep its phase margin at the highest
    loop current that node needs a capacitor, and at the step the input leg's
    own transconductance charges it.
    """
    parts = {part.name: part for part in point.parts}
    unit, follower = corner[design.unit.name], corner[BUFFER.name]
    units = design.inputs + design.base + design.units_on(point.code)
    line = units * unit.cgg
    gm_buffer = BUFFER_I / follower.slope(BUFFER_I, 1.0)
    pole = gm_buffer / line
    gm_high = LOOP_MAX / unit.slope(LOOP_MAX / design.inputs, parts["PI"].vds)
    compensation = gm_high / (pole * math.tan(math.radians(90 - BUFFER_PM)))
    gm_step = point.i_loop / slope_at(unit, parts["PI"])
    return [("follower gate", compensation, gm_step, compensation / gm_step,
             "input leg's drain and the compensation capacitor"),
            ("m, DAC gate line", line, gm_buffer, line / gm_buffer,
             f"gates of {units} units, driven by the follower")]


def buffered_settling(library, design):
    """Settling at each corner with the gate line buffered, in us, and the largest capacitor."""
    found, largest = [], 0.0
    for block_corner in CORNERS:
        corner = library.of(block_corner)
        _, code = trim_code(library, design, block_corner)
        point = solve(design, corner, VDD, STEP[1], code)
        nodes = [node for node in node_taus(design, corner, point, code)
                 if not node[0].startswith("m,")]
        line = buffered_line(design, corner, point)
        largest = max(largest, line[0][1])
        found.append(settle_time([node[3] for node in nodes + line]) * 1e6)
    return found, largest / corner.mim


# -----------------------------------------------------------------------------
# Figures of each lever
# -----------------------------------------------------------------------------

@dataclass
class Outcome:
    lever: Lever
    design: Design
    gain: dict            # corner -> level that one sample in 80 exceeds, %
    settling: list        # us, every corner
    supply: float         # uA
    pin: float            # V
    margin: float         # degrees
    area: float           # um2


def predicted_levels(library, design):
    levels = {}
    for block_corner in CORNERS:
        if block_corner.name not in GAIN_CORNERS:
            continue
        found = model.predict(model.corner_setting(library, design, block_corner))
        levels[block_corner.name] = tail_level(found.residual * 100)[0]
    return levels


def evaluate(library, lever, limits):
    original = library.design
    design = centred(library, lever.design)
    library.design = design
    try:
        gain = predicted_levels(library, design)
        if lever.buffered:
            settling, capacitor = buffered_settling(library, design)
        else:
            settling = [figure.value for figure in
                        settling_budget(library, design, limits["settling"])[0]]
        supply = worst(supply_budget(library, design, limits["supply_current"])).value
        if lever.buffered:
            supply += BUFFER_I * 1e6
        headroom, _ = headroom_budget(library, design)
        pin = max(figure.value for figure in headroom if figure.budget == "pin voltage")
        margin = worst(margin_budget(library, design)).value
        area = area_budget(design, limits["area"])[0][0].value
        if lever.buffered:
            # the follower's gate is the input leg's drain, PI
            hole = geometry_part("MBUF", BUFFER, ("VDD", "PI", "m"), "m")
            area = block_plan(design, holes=[hole],
                              capacitors=[("CBUF", math.sqrt(capacitor), ("PI", "VDD"))]).area
    finally:
        library.design = original
    return Outcome(lever, design, gain, settling, supply, pin, margin, area)


# one change of the layout each, on the block's design
LAYOUTS = (
    ("one output array", "the input leg, base leg and segments in one array, not the mirror "
                         "and DAC cells", {"one_array": True, "shared": False}),
    ("shared deep n-well", "the followers, NK, its stack and NR2 in one deep n-well, not a "
                           "ring each", {"one_array": False, "shared": True}),
)


def layout_lines(outcome):
    """The outcome of the block's design again for each change of the layout alone."""
    design = outcome.design
    before = block_plan(design, one_array=False, shared=False).area
    lines = []
    for name, change, options in LAYOUTS:
        lever = Lever(name, f"{change} ({before:.0f} um2 with neither)", design)
        lines.append(replace(outcome, lever=lever, area=block_plan(design, **options).area))
    return lines


def study(library, chosen, limits):
    outcomes = [evaluate(library, lever, limits) for lever in levers(chosen)]
    return outcomes + layout_lines(outcomes[-1])
