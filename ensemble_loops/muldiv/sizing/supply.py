# -----------------------------------------------------------------------------
# supply.py   Supply current and start-up
# -----------------------------------------------------------------------------

from ..design import VDD, VDD_HIGH, VDD_LOW
from ..operating_point import solve, startup
from .corners import CORNERS
from .figure import Figure
from .transfer import describe, grid_points


def supply_budget(library, design, limit):
    figures = []
    for block_corner in CORNERS:
        corner = library.of(block_corner)
        found = max(((solve(design, corner, VDD, inputs, 31).supply, inputs)
                     for inputs in grid_points()), key=lambda item: item[0])
        figures.append(Figure("supply", block_corner.name, found[0] * 1e6, limit, "uA",
                              where=f"code 31, {describe(found[1])}"))
    return figures


STARTUP_LEAK = 1.0        # % of the reference current, once running
STARTUP_PULL = 100e-9     # A, at least, with the reference dead


def startup_budget(library, design):
    figures = []
    for block_corner in CORNERS:
        corner = library.of(block_corner)
        for vdd in (VDD_LOW, VDD_HIGH):
            found = startup(design, corner, vdd)
            figures.append(Figure("start-up leakage", f"{block_corner.name}, {vdd:g} V",
                                  found["leak"] / found["i_ref"] * 100, STARTUP_LEAK, "%"))
            figures.append(Figure("start-up pull", f"{block_corner.name}, {vdd:g} V",
                                  found["pull"] * 1e9, STARTUP_PULL * 1e9, "nA", sense="min"))
    return figures

