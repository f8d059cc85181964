# -----------------------------------------------------------------------------
# placement.py   Unit rows in shared wells, and their gradient check
# -----------------------------------------------------------------------------

from dataclasses import dataclass

from .layout import snap

DUMMY = "DUMMY"


class PlacementError(ValueError):
    pass


@dataclass
class Slot:
    """A unit or a dummy, with its clear box (um)."""

    name: str             # device, or DUMMY
    owner: str            # device whose ring and source net hold the slot
    row: int              # counted from the top
    x: float
    y: float
    width: float
    height: float

    @property
    def centre(self):
        return (self.x + self.width / 2, self.y + self.height / 2)


@dataclass
class Ring:
    """Slots side by side in one deep n-well ring."""

    owner: str
    row: int
    slots: list

    @property
    def box(self):
        first, last = self.slots[0], self.slots[-1]
        return (first.x, first.y, snap(last.x + last.width), snap(first.y + first.height))


def parse_order(order, devices, least=2, most=16):
    """Rows of device names, from the top, checked for names, raggedness and unit counts."""
    rows = []
    for index, text in enumerate(order):
        names = text.split()
        if not names:
            raise PlacementError(f"row {index + 1} is empty")
        for name in names:
            if name not in devices:
                raise PlacementError(f"row {index + 1} names '{name}', which is not one of "
                                     f"{', '.join(devices)}")
        rows.append(names)

    for index, names in enumerate(rows[1:], start=2):
        if len(names) != len(rows[0]):
            raise PlacementError(f"row {index} holds {len(names)} units and row 1 holds "
                                 f"{len(rows[0])}, so the order is ragged")

    for name in devices:
        count = sum(names.count(name) for names in rows)
        units = f"{count} unit" + ("" if count == 1 else "s")
        if count < least:
            raise PlacementError(f"{name} has {units}, at least {least} are needed")
        if count > most:
            raise PlacementError(f"{name} has {units}, at most {most} are allowed")
    return rows


def group(names):
    """Runs of one device, one ring each, with a dummy added at both row ends."""
    runs = []
    for name in names:
        if runs and runs[-1][-1] == name:
            runs[-1].append(name)
        else:
            runs.append([name])
    runs[0].insert(0, DUMMY)
    runs[-1].append(DUMMY)
    return runs


def place(rows, widths, height, unit_gap, ring_gap, pitch):
    """Rings left to right from x = 0, rows downward from the top one.

    widths maps each device and DUMMY to its clear-box width. Slots of one ring
    are unit_gap apart, and neighbouring rings ring_gap, clear box to clear box.
    """
    rings = []
    for row, names in enumerate(rows):
        y = snap((len(rows) - 1 - row) * pitch)
        x = 0.0
        for run in group(names):
            owner = next(name for name in run if name != DUMMY)
            slots = []
            for name in run:
                slots.append(Slot(name, owner, row, x, y, widths[name], height))
                x = snap(x + widths[name] + unit_gap)
            rings.append(Ring(owner, row, slots))
            x = snap(x - unit_gap + ring_gap)
    return rings


def centroids(slots):
    """Mean centre of each device's units, an item of several units weighted by their count;
    dummies are left out."""
    sums = {}
    for slot in slots:
        if slot.name == DUMMY:
            continue
        x, y = slot.centre
        units = getattr(slot, "units", 1)
        total_x, total_y, count = sums.get(slot.name, (0.0, 0.0, 0))
        sums[slot.name] = (total_x + x * units, total_y + y * units, count + units)
    return {name: (x / count, y / count) for name, (x, y, count) in sums.items()}


def gradient_residue(slots, plus, minus):
    """Centroid sum of the plus devices less that of the minus ones, in x and y.

    A linear gradient shifts each device by its centroid, so it cancels in the
    loop when both components are zero.
    """
    found = centroids(slots)
    return tuple(sum(found[name][axis] for name in plus) - sum(found[name][axis] for name in minus)
                 for axis in (0, 1))
