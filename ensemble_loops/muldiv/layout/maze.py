# -----------------------------------------------------------------------------
# maze.py   Grid search for metal 4 paths that the jogs miss
# -----------------------------------------------------------------------------

import heapq

import numpy as np

from ...flow import layout as lay

GRID   = 0.40     # node pitch (um)
MARGIN = 0.45     # half a line and the metal 4 spacing
TURN   = 4        # cost of a bend, in steps
LIMIT  = 600000   # nodes expanded before a search gives up
CLEAR_REACH = 1.6 # around a port not routed yet
CLEAR_COST  = 12

FREE, SHARED = -1, -2
MOVES = ((1, 0), (-1, 0), (0, 1), (0, -1))


class Grid:
    """Nodes over the outline, each marked with the one net whose metal 4 lies near it."""

    def __init__(self, outline):
        self.x0, self.y0 = outline[0], outline[1]
        self.nx = int((outline[2] - outline[0]) / GRID) + 1
        self.ny = int((outline[3] - outline[1]) / GRID) + 1
        self.owner = np.full((self.nx, self.ny), FREE, dtype=np.int32)
        self.cost = np.zeros((self.nx, self.ny), dtype=np.int32)
        self.ids = {}

    def keep_clear(self, x, y, reach=CLEAR_REACH, cost=CLEAR_COST):
        """Make nodes near a port dear, so that paths leave it room to get out."""
        i1, i2 = self.span(x - reach, x + reach, self.x0, self.nx)
        j1, j2 = self.span(y - reach, y + reach, self.y0, self.ny)
        if i1 <= i2 and j1 <= j2:
            self.cost[i1:i2 + 1, j1:j2 + 1] += cost

    def ident(self, net):
        return self.ids.setdefault(net, len(self.ids))

    def point(self, i, j):
        return lay.snap(self.x0 + i * GRID), lay.snap(self.y0 + j * GRID)

    def span(self, low, high, origin, count):
        first = max(0, int(np.ceil((low - origin) / GRID - 1e-9)))
        last = min(count - 1, int(np.floor((high - origin) / GRID + 1e-9)))
        return first, last

    def mark(self, box, net):
        """Nodes where a line of another net would come too near box."""
        reach = MARGIN - 1e-6
        i1, i2 = self.span(box[0] - reach, box[2] + reach, self.x0, self.nx)
        j1, j2 = self.span(box[1] - reach, box[3] + reach, self.y0, self.ny)
        if i1 > i2 or j1 > j2:
            return
        ident = self.ident(net)
        window = self.owner[i1:i2 + 1, j1:j2 + 1]
        window[(window != FREE) & (window != ident)] = SHARED
        window[window == FREE] = ident

    def free(self, net):
        ident = self.ids.get(net, -3)
        return (self.owner == FREE) | (self.owner == ident)


def corners(nodes):
    """The bends of a node path, with its ends."""
    points = [nodes[0]]
    for before, here, after in zip(nodes, nodes[1:], nodes[2:]):
        if (here[0] - before[0], here[1] - before[1]) != (after[0] - here[0], after[1] - here[1]):
            points.append(here)
    points.append(nodes[-1])
    return points


def search(grid, net, starts, targets):
    """Cheapest node path from any start to any target, bends counted; None if none.

    starts and targets are sets of (i, j); the path keeps to the nodes free for net.
    """
    free = grid.free(net)
    queue, best, parent = [], {}, {}
    for node in starts:
        if free[node]:
            for move in MOVES:
                state = (node, move)
                best[state] = 0
                heapq.heappush(queue, (0, node, move))
    expanded = 0
    while queue:
        cost, node, move = heapq.heappop(queue)
        if cost > best.get((node, move), 1 << 30):
            continue
        if node in targets:
            path = [node]
            state = (node, move)
            while state in parent:
                state = parent[state]
                path.append(state[0])
            return path[::-1]
        expanded += 1
        if expanded > LIMIT:
            return None
        for step in MOVES:
            i, j = node[0] + step[0], node[1] + step[1]
            if not (0 <= i < grid.nx and 0 <= j < grid.ny) or not free[i, j]:
                continue
            total = cost + 1 + (TURN if step != move else 0) + int(grid.cost[i, j])
            state = ((i, j), step)
            if total < best.get(state, 1 << 30):
                best[state] = total
                parent[state] = (node, move)
                heapq.heappush(queue, (total, (i, j), step))
    return None
