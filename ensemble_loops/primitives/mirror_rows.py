# -----------------------------------------------------------------------------
# mirror_rows.py   Common-centroid rows of mirror legs
# -----------------------------------------------------------------------------

import re
from dataclasses import dataclass

from ..flow.placement import DUMMY, centroids

# Magic's generator draws at most this many fingers in one device
MAX_DEVICE_FINGERS = 64

NET_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]{0,15}")


class OrderError(ValueError):
    pass


def check_legs(legs, reserved, most):
    """Legs as (drain net, units); the first one feeds the input cascode.

    SPICE folds case, so names are compared folded, with each other and with
    the reserved nets.
    """
    seen = {}
    folded_reserved = {name.upper(): name for name in reserved}
    for index, (name, units) in enumerate(legs, start=1):
        if not isinstance(name, str) or not NET_NAME.fullmatch(name):
            raise OrderError(f"item {index}: leg name {name!r} is not a net name (a letter, "
                             "then up to 15 letters, digits or underscores)")
        folded = name.upper()
        if folded in folded_reserved:
            raise OrderError(f"item {index}: leg name {name} is the net "
                             f"{folded_reserved[folded]}, which has another role")
        if folded in seen:
            first, item = seen[folded]
            raise OrderError(f"item {index}: leg name {name} repeats {first} of item {item}, "
                             "and SPICE folds case")
        if folded == "Q" and name != "Q":
            raise OrderError(f"item {index}: leg name {name} is the port Q, spelled otherwise")
        if index == 1 and folded == "Q":
            raise OrderError("item 1: the input leg cannot drive Q, the output cascode's source")
        if isinstance(units, bool) or not isinstance(units, int):
            raise OrderError(f"item {index}: expected a unit count, got {type(units).__name__}")
        if not 1 <= units <= most:
            raise OrderError(f"item {index}: {units} units, outside 1 to {most}")
        seen[folded] = (name, index)
    return [tuple(leg) for leg in legs]


@dataclass
class Run:
    """Adjacent units of one leg drawn as one multi-finger device (um)."""

    name: str             # leg, or DUMMY
    units: int
    row: int              # counted from the top
    x: float = 0.0
    y: float = 0.0
    width: float = 0.0
    height: float = 0.0

    @property
    def centre(self):
        return (self.x + self.width / 2, self.y + self.height / 2)


def row_counts(legs, rows):
    """Units of each leg in every row; a leg must split evenly over the rows."""
    counts = {}
    for name, units in legs:
        if units % rows:
            raise OrderError(f"leg {name} has {units} units, which do not split evenly over "
                             f"{rows} rows")
        counts[name] = units // rows
    return counts


def interleave(counts):
    """One row as a palindrome of legs, each spread evenly over its half.

    A leg with an odd count puts its last unit in the middle. Two or more
    such legs sit side by side there, which the centroid check refuses.
    """
    keys = []
    for order, (name, count) in enumerate(counts.items()):
        half = count // 2
        keys += [((k + 0.5) / half, order, name) for k in range(half)]
    left = [name for _, _, name in sorted(keys)]
    middle = [name for name, count in counts.items() if count % 2]
    return left + middle + left[::-1]


def groups(names):
    """Runs of one leg as [name, units], from the left."""
    found = []
    for name in names:
        if found and found[-1][0] == name:
            found[-1][1] += 1
        else:
            found.append([name, 1])
    return found


def row_text(names):
    """A row as runs of one leg, for example Q PI 2xQ PI Q."""
    return " ".join(name if count == 1 else f"{count}x{name}" for name, count in groups(names))


def split(units, fingers):
    """Unit counts of the devices of one run, symmetric end to end."""
    parts = -(-units // (MAX_DEVICE_FINGERS // fingers))
    base, extra = divmod(units, parts)
    while extra % 2 and parts % 2 == 0:
        parts += 1
        base, extra = divmod(units, parts)
    sizes = [base] * parts
    for k in range(extra // 2):
        sizes[k] += 1
        sizes[parts - 1 - k] += 1
    if extra % 2:
        sizes[parts // 2] += 1
    return sizes


def runs_of(names, row, fingers, dummies):
    """Devices of one row from the left, with a dummy at each end."""
    runs = [Run(DUMMY, dummies, row)]
    for name, units in groups(names):
        runs += [Run(name, size, row) for size in split(units, fingers)]
    return runs + [Run(DUMMY, dummies, row)]


def worst_offset(runs, reference):
    """Leg whose centroid lies farthest from that of the reference leg, and the offset (um)."""
    found = centroids(runs)
    worst = (reference, 0.0, 0.0)
    for name, (x, y) in found.items():
        dx, dy = x - found[reference][0], y - found[reference][1]
        if max(abs(dx), abs(dy)) > max(abs(worst[1]), abs(worst[2])):
            worst = (name, dx, dy)
    return worst
