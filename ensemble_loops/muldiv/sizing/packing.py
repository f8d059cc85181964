# -----------------------------------------------------------------------------
# packing.py   Search of the floorplan of least outline
# -----------------------------------------------------------------------------

from functools import lru_cache
from itertools import permutations, product

from ...flow.spice_run import SizingError
from .floorplan import WELLS, Cell, facing, gap, place, spread

STACK_LIMIT = 3          # cells in one stack


def staircase(entries):
    """Entries (width, height, ...) that no other beats in both, by width."""
    kept = []
    for item in sorted(entries, key=lambda item: (item[0], item[1])):
        if not kept or item[1] < kept[-1][1] - 1e-9:
            kept.append(item)
    return kept


def side_by_side(first, second, space, limit):
    """Pairs of two staircases side by side at space, no wider than limit.

    Each least height is met by the narrowest entry of each staircase under
    it, so walking both from their tallest entries finds every pair worth
    keeping.
    """
    pairs, one, two = [], 0, 0
    while one < len(first) and two < len(second):
        left, right = first[one], second[two]
        width = left[0] + space + right[0]
        if width > limit:
            break
        pairs.append((width, max(left[1], right[1]), left, right))
        if left[1] > right[1] + 1e-9:
            one += 1
        elif right[1] > left[1] + 1e-9:
            two += 1
        else:
            one, two = one + 1, two + 1
    return pairs


def submasks(mask):
    sub = mask
    while sub:
        yield sub
        sub = (sub - 1) & mask


def arrange(choices):
    """Rows of stacks of least outline for cells that may each take one of several shapes.

    choices is a tuple with a tuple of Cells for each cell, its shapes. The
    outline is no wider than the widest cell in its narrowest shape.
    """
    if not isinstance(choices, tuple) or not choices:
        raise SizingError("no cell to place")
    for shapes in choices:
        if not isinstance(shapes, tuple) or not shapes or not all(
                isinstance(cell, Cell) for cell in shapes):
            raise SizingError(f"{shapes!r} is not a tuple of one or more cells")
        if len({cell.name for cell in shapes}) != 1:
            raise SizingError(f"the shapes {', '.join(sorted({c.name for c in shapes}))} "
                              "of one cell carry different names")
    names = [shapes[0].name for shapes in choices]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise SizingError(f"cell {twice[0]} is placed more than once")
    return search(choices)


# The sizing asks again for the plans of designs that differ only off the
# layout, so plans are kept by their cells.
@lru_cache(maxsize=64)
def search(choices):
    limit = max(min(cell.width for cell in shapes) for shapes in choices) + 1e-9
    variants = [[(cell, flipped) for cell in shapes if cell.width <= limit
                 for flipped in ((False, True) if cell.pins else (False,))]
                for shapes in choices]
    count = len(choices)
    full = (1 << count) - 1
    wells = [frozenset(shapes[0].well for index, shapes in enumerate(choices) if mask >> index & 1)
             for mask in range(full + 1)]

    # Sets of wells that stand at the same spacing from every well share one
    # class, which keeps the number of keys small.
    reaches = [tuple(spread(found, frozenset((well,))) for well in WELLS) if found else ()
               for found in wells]
    classes = sorted(set(reaches[1:]))
    reach = [classes.index(found) if found else -1 for found in reaches]
    space = [[max((found[WELLS.index(well)] for well in wells[mask]), default=0.0)
              for mask in range(full + 1)] for found in classes]

    # stacks by pin room above and below: staircases of (width, height, cells)
    sizes = [[(cell.width, cell.height, cell.well, facing(cell, flipped, "up"),
               facing(cell, flipped, "down"), (cell, flipped)) for cell, flipped in found]
             for found in variants]
    spacing = {(first, second): gap(first, second) for first in WELLS for second in WELLS}
    stacks = {}
    for mask in range(1, full + 1):
        members = [index for index in range(count) if mask >> index & 1]
        if len(members) > STACK_LIMIT:
            continue
        groups = {}
        for order in permutations(members):
            for stack in product(*(sizes[index] for index in order)):
                tops = []
                for index, (_, height, well, _, down, _) in enumerate(stack):
                    level = 0.0
                    for below, top in enumerate(tops):
                        need = spacing[(stack[below][2], well)]
                        if below == index - 1:
                            need = max(need, stack[below][3] + down)
                        level = max(level, top + need)
                    tops.append(level + height)
                groups.setdefault((stack[-1][3], stack[0][4]), []).append(
                    (max(item[0] for item in stack), max(tops),
                     tuple(item[5] for item in stack)))
        stacks[mask] = {key: staircase(found) for key, found in groups.items()}
    narrowest = {mask: min(found[0][0] for found in groups.values())
                 for mask, groups in stacks.items()}

    # rows by the class of the last stack and pin room: (width, height, stacks)
    rows = {}
    for mask in range(1, full + 1):
        groups = {}
        for last in submasks(mask):
            if last not in stacks:
                continue
            rest = mask ^ last
            if rest and (rest not in narrowest or narrowest[rest] + narrowest[last] > limit):
                continue
            for (up, down), found in stacks[last].items():
                if not rest:
                    groups.setdefault((reach[last], up, down), []).extend(
                        (width, height, (stack,)) for width, height, stack in found)
                    continue
                for (before, before_up, before_down), row in rows[rest].items():
                    pairs = side_by_side(row, found, space[before][last], limit)
                    if pairs:
                        key = (reach[last], max(up, before_up), max(down, before_down))
                        groups.setdefault(key, []).extend(
                            (width, height, left[2] + (right[2],))
                            for width, height, left, right in pairs)
        rows[mask] = {key: staircase(found) for key, found in groups.items()}
        if rows[mask]:
            narrowest.setdefault(mask, min(found[0][0] for found in rows[mask].values()))

    # least height of each set of cells in one row, by pin room
    lowest = {}
    for mask, groups in rows.items():
        best = {}
        for (_, up, down), found in groups.items():
            if (up, down) not in best or found[-1][1] < best[(up, down)][1] - 1e-9:
                best[(up, down)] = found[-1]
        lowest[mask] = best

    # plans by the top row's class, its pin room and the lowest row's: (height, rows)
    plans = {}
    for mask in range(1, full + 1):
        best = {}
        for last in submasks(mask):
            rest = mask ^ last
            for (up, down), (_, height, row) in lowest[last].items():
                if not rest:
                    candidates = [((reach[last], up, down), height, (row,))]
                else:
                    candidates = [((reach[last], up, below_down),
                                   total + max(space[below][last], below_up + down) + height,
                                   before + (row,))
                                  for (below, below_up, below_down), (total, before)
                                  in plans[rest].items()]
                for key, total, found in candidates:
                    if key not in best or total < best[key][0] - 1e-9:
                        best[key] = (total, found)
        plans[mask] = best

    # The search spaces each stack or row from the one before it only, so
    # the best plan of each key is placed in full before one is chosen.
    found = [place([list(row) for row in rows]) for _, rows in plans[full].values()]
    return min(found, key=lambda plan: round(plan.area, 6))
