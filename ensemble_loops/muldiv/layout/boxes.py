# -----------------------------------------------------------------------------
# boxes.py   Boxes of the block's wiring, in um
# -----------------------------------------------------------------------------

from ...flow import layout as lay

WIRE = 0.30    # metal 4 line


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
