# -----------------------------------------------------------------------------
# budgets.py   Every budget of the hand sizing
# -----------------------------------------------------------------------------

from dataclasses import dataclass

from .area import area_budget
from .line import headroom_budget, line_budget
from .mismatch import dac_budget, gain_budget, mismatch_budget, model_budget, trim_budget
from .settling import margin_budget, settling_budget
from .study import study
from .supply import startup_budget, supply_budget
from .transfer import transfer_budget, weak_inversion_budget


@dataclass
class Budgets:
    figures: dict           # budget group -> figures
    details: dict


def run_budgets(library, design, limits):
    transfer, shape = transfer_budget(library, design, limits["transfer_error"])
    weak = weak_inversion_budget(design)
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
    margin = margin_budget(library, design)
    options = study(library, design, limits)
    model_gain, predicted = model_budget(library, design, gain_rows, limits["gain_error"])
    figures = {"weak inversion": weak, "transfer": transfer, "mismatch": mismatch, "gain": gain,
               "model gain": model_gain, "trim": trim,
               "dac": dac, "settling": settling, "line": line, "headroom": headroom,
               "margin": margin, "supply": supply, "start-up": start, "area": area}
    details = {"shape": shape, "mismatch": mismatch_rows, "gain": gain_rows,
               "trim": trim_rows, "span": span, "dac": dac_rows, "settling": settling_rows,
               "line": line_rows, "headroom": headroom_rows, "area": (area_rows, subtotal),
               "study": options, "model": predicted}
    return Budgets(figures, details)


def by_budget(budgets):
    """Every figure grouped by its budget's name, in the order of the report."""
    kinds = {}
    for group in budgets.figures.values():
        for figure in group:
            kinds.setdefault(figure.budget, []).append(figure)
    return kinds


def missed(budgets):
    return [figure for group in budgets.figures.values() for figure in group if not figure.met]

