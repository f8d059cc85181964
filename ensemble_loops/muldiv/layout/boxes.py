# -----------------------------------------------------------------------------
# boxes.py   Boxes of the block's wiring and the metal 4 drawn
# -----------------------------------------------------------------------------

from ...flow import layout as lay
from . import maze

WIRE   = 0.30    # metal 4 line
SPACE4 = 0.30    # met4.2


def grown(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


def overlaps(first, second):
    return first[0] < second[2] and second[0] < first[2] and first[1] < second[3] and second[1] < first[3]


def centred(x, y, size):
    half = size / 2
    return (lay.snap(x - half), lay.snap(y - half), lay.snap(x + half), lay.snap(y + half))


def segment(x1, y1, x2, y2, width=WIRE):
    """A metal 4 line between two points on one axis, its ends square."""
    half = width / 2
    return (lay.snap(min(x1, x2) - half), lay.snap(min(y1, y2) - half),
            lay.snap(max(x1, x2) + half), lay.snap(max(y1, y2) + half))


class Metal4:
    """Metal 4 already drawn, by net, with a coarse bucket index."""

    BUCKET = 10.0

    def __init__(self):
        self.buckets = {}
        self.shapes = []
        self.nodes = None

    def grid(self, outline, waiting=()):
        """The search grid of every shape so far, kept up to date from then on; the
        points waiting are ports whose paths are still to come."""
        if self.nodes is None:
            self.nodes = maze.Grid(outline)
            for box, net in self.shapes:
                self.nodes.mark(box, net)
            for x, y in waiting:
                self.nodes.keep_clear(x, y)
        return self.nodes

    def keys(self, box):
        for i in range(int(box[0] // self.BUCKET), int(box[2] // self.BUCKET) + 1):
            for j in range(int(box[1] // self.BUCKET), int(box[3] // self.BUCKET) + 1):
                yield i, j

    def add(self, box, net):
        for key in self.keys(box):
            self.buckets.setdefault(key, []).append((box, net))
        self.shapes.append((box, net))
        if self.nodes is not None:
            self.nodes.mark(box, net)

    def clear(self, box, net):
        """True if box keeps the metal 4 spacing from every shape of another net."""
        wide = grown(box, SPACE4 - 1e-6)
        for key in self.keys(wide):
            for other, owner in self.buckets.get(key, ()):
                if owner != net and overlaps(wide, other):
                    return False
        return True
