# -----------------------------------------------------------------------------
# floorplan.py   Rows of stacked cells and the block outline
# -----------------------------------------------------------------------------

import math
from dataclasses import dataclass
from functools import lru_cache

from ...flow import kit
from ...flow import layout as lay
from ...flow.spice_run import SizingError

# outermost well or layer on each cell's outline
WELLS = ("deep_nwell", "nwell", "ptap", "poly", "mim")

# -----------------------------------------------------------------------------
# Spacing (um)
# -----------------------------------------------------------------------------

DNWELL_TO_NWELL = 4.5    # nwell.7, deep n-well to an n-well outside it
NWELL_SPACE     = 2.0    # nwell.8, 5 V n-wells of different nets
HVI_SPACE       = 0.7    # hvi.2a
URPM_SPACE      = 0.84   # urpm.2, resistor implants of two resistors
PLATE_SPACE     = 1.2    # capm.2b, MIM bottom plate to other metal 3
TRACK_PITCH     = 0.8    # via stacks beside a cell's metal 2 pins

# A deep n-well cell has its n-well ring on the outline and the deep n-well
# edge NWELL_OVER_DNWELL inside it, which the two deep n-well rules take back.
GAPS = {
    ("deep_nwell", "deep_nwell"): round(kit.DNWELL_SPACE - 2 * kit.NWELL_OVER_DNWELL, 6),
    ("deep_nwell", "nwell"):      round(DNWELL_TO_NWELL - kit.NWELL_OVER_DNWELL, 6),
    ("nwell", "nwell"):           NWELL_SPACE,
    ("poly", "poly"):             URPM_SPACE,
}


def gap(first, second):
    """Least outline-to-outline distance of two neighbours, by their outer wells (um)."""
    for well in (first, second):
        if well not in WELLS:
            raise SizingError(f"well '{well}' is not one of {', '.join(WELLS)}")
    if "mim" in (first, second):
        return PLATE_SPACE
    return GAPS.get(tuple(sorted((first, second))), HVI_SPACE)


@lru_cache(maxsize=None)
def spread(first, second):
    """Widest spacing between any well of one set and any of the other (um)."""
    return max(gap(a, b) for a in sorted(first) for b in sorted(second))


# -----------------------------------------------------------------------------
# Cells
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Cell:
    name: str
    width: float              # um
    height: float
    well: str
    nets: frozenset = frozenset()
    members: tuple = ()       # schematic elements inside
    pins: int = 0             # metal 2 pins along the upper edge
    shape: str = ""           # how the devices inside are arranged

    def __post_init__(self):
        for what, value in (("width", self.width), ("height", self.height)):
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise SizingError(f"cell {self.name}: {what} {value!r} is not a positive size")
        if self.well not in WELLS:
            raise SizingError(f"cell {self.name}: well '{self.well}' is not one of "
                              f"{', '.join(WELLS)}")
        if not (isinstance(self.pins, int) and not isinstance(self.pins, bool) and self.pins >= 0):
            raise SizingError(f"cell {self.name}: pins {self.pins!r} is not a count")
        object.__setattr__(self, "nets", frozenset(self.nets))

    @property
    def area(self):
        return self.width * self.height


def pin_room(cell):
    """Room past a cell's pin edge for the via stacks from metal 4 down to its pins (um).

    The pins take one line of via stacks at the track pitch for as many as
    fit along the cell, and one more pitch keeps the metal 3 pads clear of
    metal 3 across the gap.
    """
    if not cell.pins:
        return 0.0
    lines = math.ceil(cell.pins * TRACK_PITCH / cell.width - 1e-9)
    return lay.snap((lines + 1) * TRACK_PITCH)


def facing(cell, flipped, side):
    """Pin room on the upper or lower side of a cell, mirrored or not."""
    if side not in ("up", "down"):
        raise SizingError(f"side '{side}' is not up or down")
    return pin_room(cell) if flipped == (side == "down") else 0.0


def stacked(lower, upper):
    """Least distance between two cells one above the other, each as (cell, flipped)."""
    wells = gap(lower[0].well, upper[0].well)
    return max(wells, facing(*lower, "up") + facing(*upper, "down"))


# -----------------------------------------------------------------------------
# Placed plan
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Placed:
    cell: Cell
    x: float
    y: float
    flipped: bool = False     # mirrored, pins on the lower edge


@dataclass
class Row:
    stacks: list              # lists of Placed, bottom to top, left to right
    y: float
    height: float
    width: float

    @property
    def cells(self):
        return [placed.cell for stack in self.stacks for placed in stack]


@dataclass
class Gap:
    wells: float              # spacing that the wells facing across it need
    vias: float               # pin room of both sides
    width: float


@dataclass
class Plan:
    rows: list                # bottom to top
    gaps: list                # above each row but the last
    bottom: float             # pin room below the lowest row
    top: float                # and above the highest

    @property
    def placed(self):
        return [placed for row in self.rows for stack in row.stacks for placed in stack]

    @property
    def cells(self):
        return [placed.cell for placed in self.placed]

    @property
    def width(self):
        return max(row.width for row in self.rows)

    @property
    def height(self):
        return lay.snap(self.rows[-1].y + self.rows[-1].height + self.top)

    @property
    def area(self):
        return self.width * self.height


def entry(item):
    """A stack entry as (cell, flipped)."""
    if isinstance(item, Cell):
        return item, False
    if (isinstance(item, tuple) and len(item) == 2 and isinstance(item[0], Cell)
            and isinstance(item[1], bool)):
        return item
    raise SizingError(f"{item!r} is neither a cell nor a (cell, flipped) pair")


def wells_of(cells):
    return frozenset(cell.well for cell, _ in cells)


def stack_levels(stack):
    """Bottom of each cell of a stack of (cell, flipped) above the stack's own bottom.

    A cell keeps the spacing of its wells from every cell below it, not only
    from the next, because a low cell between two deep n-wells may not part
    them by 5.5 um.
    """
    levels, tops = [], []
    for index, item in enumerate(stack):
        level = 0.0
        for below, (lower, top) in enumerate(zip(stack, tops)):
            need = (stacked(lower, item) if below == index - 1
                    else gap(lower[0].well, item[0].well))
            level = max(level, top + need)
        levels.append(lay.snap(level))
        tops.append(lay.snap(level + item[0].height))
    return levels, max(tops)


def stack_size(stack):
    """Width and height of a stack of (cell, flipped), bottom to top."""
    return max(cell.width for cell, _ in stack), stack_levels(stack)[1]


def place(rows):
    """Rows bottom to top, each of stacks left to right, each of cells bottom to top.

    A cell may be given as (cell, flipped) to mirror it, so that its pins
    face down. Stacks and rows keep the spacing of their wells from every
    stack or row before them.
    """
    if not isinstance(rows, (list, tuple)) or not rows:
        raise SizingError("a floorplan needs one or more rows")
    found = []
    for row in rows:
        if not isinstance(row, (list, tuple)) or not row:
            raise SizingError("every row of a floorplan needs one or more stacks")
        stacks = []
        for stack in row:
            if not isinstance(stack, (list, tuple)) or not stack:
                raise SizingError("every stack of a floorplan needs one or more cells")
            stacks.append([entry(item) for item in stack])
        found.append(stacks)
    names = [cell.name for row in found for stack in row for cell, _ in stack]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise SizingError(f"cell {twice[0]} is placed more than once")

    bottom = max(facing(*stack[0], "down") for stack in found[0])
    top = max(facing(*stack[-1], "up") for stack in found[-1])
    placed, gaps = [], []
    for index, stacks in enumerate(found):
        wells = frozenset().union(*(wells_of(stack) for stack in stacks))
        y = lay.snap(bottom)
        for before, row in enumerate(placed):
            lower = frozenset().union(*(wells_of(stack) for stack in found[before]))
            y = max(y, lay.snap(row.y + row.height + spread(lower, wells)))
        if index:
            below = placed[-1]
            vias = lay.snap(max(facing(*stack[-1], "up") for stack in found[index - 1])
                            + max(facing(*stack[0], "down") for stack in stacks))
            y = max(y, lay.snap(below.y + below.height + vias))
            gaps.append(Gap(spread(frozenset(cell.well for cell in below.cells), wells), vias,
                            lay.snap(y - below.y - below.height)))

        columns, edges, height = [], [], 0.0
        for stack in stacks:
            x = 0.0
            for left, right in zip(stacks, edges):
                x = max(x, lay.snap(right + spread(wells_of(left), wells_of(stack))))
            levels, tall = stack_levels(stack)
            columns.append([Placed(cell, x, lay.snap(y + level), flipped)
                            for (cell, flipped), level in zip(stack, levels)])
            edges.append(lay.snap(x + max(cell.width for cell, _ in stack)))
            height = max(height, tall)
        placed.append(Row(columns, y, height, max(edges)))
    return Plan(placed, gaps, lay.snap(bottom), lay.snap(top))
