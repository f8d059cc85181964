# -----------------------------------------------------------------------------
# figure.py   Budget figures and the locked limits
# -----------------------------------------------------------------------------

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ...flow.spice_run import SizingError

LIMITS_FILE = Path(__file__).resolve().parents[3] / "signoff" / "muldiv.limits.toml"


def spec_limits(path=LIMITS_FILE):
    """Maximum of every binding row of the locked specification, by row name."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"specification not found: {path}")
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}")
    limits = {row.get("name"): row.get("max") for row in data.get("spec", [])
              if not row.get("stretch")}
    for name in ("transfer_error", "gain_error", "supply_current", "settling",
                 "line_change", "area"):
        if not isinstance(limits.get(name), (int, float)):
            raise SizingError(f"{path}: no maximum for the row {name}")
    return limits



@dataclass
class Figure:
    budget: str
    corner: str
    value: float
    limit: float
    unit: str
    sense: str = "max"        # max: value at most limit; min: at least
    where: str = ""

    def __post_init__(self):
        if self.sense not in ("max", "min"):
            raise SizingError(f"{self.budget}: sense '{self.sense}' is neither max nor min")
        if not (math.isfinite(self.value) and math.isfinite(self.limit)):
            raise SizingError(f"{self.budget} at {self.corner}: figure {self.value!r} "
                              f"against {self.limit!r} is not a number")

    @property
    def margin(self):
        return self.limit - self.value if self.sense == "max" else self.value - self.limit

    @property
    def met(self):
        return self.margin >= 0


def worst(figures):
    """The figure with the least margin; the first one wins a tie."""
    if not figures:
        raise SizingError("no figure to judge")
    return min(figures, key=lambda figure: figure.margin)

