# -----------------------------------------------------------------------------
# budgets.py   Every budget of the hand sizing
# -----------------------------------------------------------------------------

from dataclasses import dataclass, replace

from ..calibration import MID_CODE
from .area import area_budget
from .corners import LARGE_QUAD, LARGE_UNIT, centred
from .figure import worst
from .line import headroom_budget, line_budget
from .mismatch import dac_budget, gain_budget, mismatch_budget, model_rows, steps, trim_budget
from .settling import settling_budget
from .supply import startup_budget, supply_budget
from .transfer import transfer_budget


@dataclass
class Budgets:
    figures: dict           # budget group -> figures
    details: dict


def run_budgets(library, design, limits):
    transfer, shape = transfer_budget(library, design, limits["transfer_error"])
    mismatch, mismatch_rows = mismatch_budget(library, design)
    gain, gain_rows = gain_budget(library, design, limits["gain_error"], mismatch_rows)
    trim, trim_rows, span = trim_budget(library, design, mismatch_rows)
    dac, dac_rows = dac_budget(library, design, gain_rows, limits["gain_error"])
    settling, settling_rows = settling_budget(library, design, limits["settling"])
    line, line_rows = line_budget(library, design, limits["line_change"])
    headroom, headroom_rows = headroom_budget(library, design)
    supply = supply_budget(library, design, limits["supply_current"])
    start = startup_budget(library, design)
    area, area_rows, subtotal = area_budget(design, limits["area"])
    options = trades(library, design, limits)
    predicted = model_rows(library, design, gain_rows)
    figures = {"transfer": transfer, "mismatch": mismatch, "gain": gain, "trim": trim,
               "dac": dac, "settling": settling, "line": line, "headroom": headroom,
               "supply": supply, "start-up": start, "area": area}
    details = {"shape": shape, "mismatch": mismatch_rows, "gain": gain_rows,
               "trim": trim_rows, "span": span, "dac": dac_rows, "settling": settling_rows,
               "line": line_rows, "headroom": headroom_rows, "area": (area_rows, subtotal),
               "trades": options, "model": predicted}
    return Budgets(figures, details)


TRADE_BASES = (80, 100, 120, 160)


def trades(library, design, limits):
    """Gain, settling and area of other base legs and of a 900 um2 quad."""
    rows = []
    options = ([(design.quad, design.unit, base) for base in TRADE_BASES]
               + [(design.quad, LARGE_UNIT, design.base), (LARGE_QUAD, design.unit, design.base)])
    for quad, unit, base in options:
        option = replace(design, quad=quad, unit=unit, base=base, inputs=base + MID_CODE)
        option = centred(library, option)
        _, mismatch_rows = mismatch_budget(library, option)
        gain, _ = gain_budget(library, option, limits["gain_error"], mismatch_rows)
        settling, _ = settling_budget(library, option, limits["settling"])
        area, _, _ = area_budget(option, limits["area"])
        rows.append((option, max(steps(option)), worst(gain), worst(settling), area[0]))
    return rows


def by_budget(budgets):
    """Every figure grouped by its budget's name, in the order of the report."""
    kinds = {}
    for group in budgets.figures.values():
        for figure in group:
            kinds.setdefault(figure.budget, []).append(figure)
    return kinds


def missed(budgets):
    return [figure for group in budgets.figures.values() for figure in group if not figure.met]

