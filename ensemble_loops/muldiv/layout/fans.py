# -----------------------------------------------------------------------------
# fans.py   Dense pin rows spread out in metal 4
# -----------------------------------------------------------------------------

from ...flow import layout as lay
from .boxes import segment

FAN_PITCH = 1.20    # columns clear of a via4 pad beside them
FAN_FIRST = 0.90    # first jog level past the port row, clear of its long pads
FAN_STEP  = 0.60


def clusters(points, pitch=FAN_PITCH):
    """Runs of points on one row, each closer than pitch to the next, as index lists."""
    rows = {}
    for index, (_, x, y, _) in enumerate(points):
        rows.setdefault(round(y, 3), []).append(index)
    found = []
    for indexes in rows.values():
        indexes.sort(key=lambda index: points[index][1])
        run = [indexes[0]]
        for index in indexes[1:]:
            if points[index][1] - points[run[-1]][1] < pitch - 1e-6:
                run.append(index)
            else:
                found.append(run)
                run = [index]
        found.append(run)
    return [run for run in found if len(run) > 1]


def fan_out(points, sides):
    """Spread each dense run of ports to FAN_PITCH in metal 4.

    points are (net, x, y, direction); sides gives for each point the side of
    its bus (+1 above, -1 below). The ports of a run whose bus lies on one
    side spread towards it. Ports that move left jog nearer the row the further left
    they lie, and those that move right the further right, so no two paths
    cross. Returns the starts (net, x, y) for the router and the metal 4
    boxes (x1, y1, x2, y2, net) of the fans.
    """
    starts = [(net, x, y) for net, x, y, _ in points]
    boxes = []
    runs = []
    for run in clusters(points):
        for side in (1, -1):
            part = [index for index in run if (side > 0) == (sides[index] >= 0)]
            if len(part) > 1:
                runs.append((part, side))
    for run, direction in runs:
        xs = [points[index][1] for index in run]
        y = points[run[0]][2]
        middle = (xs[0] + xs[-1]) / 2
        columns = [lay.snap(middle + (k - (len(run) - 1) / 2) * FAN_PITCH) for k in range(len(run))]
        left = [k for k in range(len(run)) if columns[k] < xs[k] - 1e-6]
        right = [k for k in range(len(run)) if columns[k] > xs[k] + 1e-6][::-1]
        levels = {}
        for order in (left, right):
            for rank, k in enumerate(order):
                levels[k] = rank
        top = max(levels.values(), default=-1) + 1
        end = lay.snap(y + direction * (FAN_FIRST + top * FAN_STEP))
        for k, index in enumerate(run):
            net, x = points[index][0], xs[k]
            if k in levels:
                jog = lay.snap(y + direction * (FAN_FIRST + levels[k] * FAN_STEP))
                path = [(x, y), (x, jog), (columns[k], jog), (columns[k], end)]
            else:
                path = [(x, y), (x, end)]
            for (x1, y1), (x2, y2) in zip(path, path[1:]):
                if (x1, y1) != (x2, y2):
                    boxes.append((*segment(x1, y1, x2, y2), net))
            starts[index] = (net, columns[k], end)
    return starts, boxes
