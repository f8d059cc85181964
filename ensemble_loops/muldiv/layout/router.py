# -----------------------------------------------------------------------------
# router.py   Over-the-cell wiring in metal 4 and metal 5
# -----------------------------------------------------------------------------

from dataclasses import dataclass, field

import klayout.db as db

from ...flow import kit
from ...flow import layout as lay
from . import maze
from .boxes import SPACE4, WIRE, Metal4, centred, grown, overlaps, segment  # noqa: F401
from .fans import fan_out

# -----------------------------------------------------------------------------
# Rules (um)
# -----------------------------------------------------------------------------

PAD         = 0.40    # metal 2 to metal 4 pads of a port's via stack
PAD_LONG    = 0.62    # and their length, for 0.24 um2 (met3.6, met4.4a)
WIDE        = 3.00    # met4.5b, metal 4 this wide
WIDE_SPACE  = 0.40    # keeps this from other nets
VIA4_SIZE   = 0.80
VIA4_PAD4   = 1.18    # via4 with 0.19 um of metal 4 around it (via4.4)
BUS         = 1.60    # met5.1
SPACE5      = 1.60    # met5.2
BUS_PITCH   = BUS + SPACE5
BUS_LEAST   = 2.60    # met5.4, 4 um2 of metal 5 on a bus of 1.6 um
STEP        = 0.40    # search step of jogs and columns
REACH       = 24      # steps tried each way from a port
WAIT_ROOM   = 1.00    # kept free around a port whose path is still to come
RETRIES     = 40      # tries of the whole routing, each with the stuck ports first


class RouteError(RuntimeError):
    pass


@dataclass
class Route:
    """A net's bus and the metal 4 paths of its ports."""

    net: str
    y: float                                   # bus centre line
    x1: float
    x2: float
    paths: list = field(default_factory=list)   # lists of metal 4 boxes
    columns: list = field(default_factory=list)   # with a via4
    reached: list = field(default_factory=list)   # bridged to a near column


# -----------------------------------------------------------------------------
# Buses
# -----------------------------------------------------------------------------

def bus_span(xs, outline, edge=None):
    """x extent of a bus over its columns, at least BUS_LEAST long, to an edge for a pin."""
    x1, x2 = min(xs) - VIA4_SIZE, max(xs) + VIA4_SIZE
    if edge == "left":
        x1 = outline[0]
    elif edge == "right":
        x2 = outline[2]
    if x2 - x1 < BUS_LEAST:
        middle = (x1 + x2) / 2
        x1, x2 = middle - BUS_LEAST / 2, middle + BUS_LEAST / 2
    shift = max(outline[0] - x1, 0.0) - max(x2 - outline[2], 0.0)
    x1, x2 = max(x1 + shift, outline[0]), min(x2 + shift, outline[2])
    return lay.snap(x1), lay.snap(x2)


def inside(column, outline):
    """True where a via4 on the column keeps its metal 5 inside the outline."""
    return outline[0] + VIA4_SIZE <= column <= outline[2] - VIA4_SIZE


def stretched(buses, bus, column, outline):
    """The bus's span once it reaches column, or None where that takes it within
    SPACE5 of another bus on its track."""
    x1, x2 = bus_span([column], outline)
    x1, x2 = min(x1, bus.x1), max(x2, bus.x2)
    for other in buses.values():
        if other is not bus and other.y == bus.y and not (
                x2 + SPACE5 <= other.x1 + 1e-6 or other.x2 + SPACE5 <= x1 + 1e-6):
            return None
    return x1, x2


def place_buses(nets, outline, edges=None, blocked=()):
    """A metal 5 track for each net, nearest the mean height of its ports.

    nets maps each net to its ports as (x, y); edges maps a pin net to the side
    it leaves by. Tracks run at BUS_PITCH from the outline's bottom, and buses on
    one track keep SPACE5 between their ends.
    """
    edges = edges or {}
    first = outline[1] + BUS / 2
    count = int((outline[3] - outline[1] - BUS) // BUS_PITCH) + 1
    tracks = [lay.snap(first + index * BUS_PITCH) for index in range(count)]
    taken = {index: list(blocked) for index in range(count)}
    order = sorted(nets, key=lambda net: (-(max(x for x, _ in nets[net]) - min(x for x, _ in nets[net])), net))

    buses = {}
    for net in order:
        points = nets[net]
        x1, x2 = bus_span([x for x, _ in points], outline, edges.get(net))
        mean = sum(y for _, y in points) / len(points)
        for index in sorted(range(count), key=lambda index: abs(tracks[index] - mean)):
            if all(x2 + SPACE5 <= a or b + SPACE5 <= x1 for a, b in taken[index]):
                taken[index].append((x1, x2))
                buses[net] = Route(net, tracks[index], x1, x2)
                break
        else:
            raise RouteError(f"no metal 5 track is free for net {net} from x = {x1:.2f} um "
                             f"to {x2:.2f} um")
    return buses


# -----------------------------------------------------------------------------
# Paths
# -----------------------------------------------------------------------------

def candidates(x, y, bus_y, outline):
    """Metal 4 paths from (x, y) to a via4 on the bus, shortest first.

    A path goes straight, or to a jog level, across to a column and on to the
    bus. A jog level lies between the port and the bus, or behind the port.
    """
    rise = abs(bus_y - y)
    toward = 1 if bus_y >= y else -1
    found = [(rise, [(x, y), (x, bus_y)])]
    ahead = min(REACH, int(rise / STEP))
    for k in range(1, REACH + 1):
        for sign in (1, -1):
            column = lay.snap(x + sign * k * STEP)
            if not inside(column, outline):
                continue
            levels = [(level, rise + k * STEP + 0.001 * level) for level in range(0, ahead + 1)]
            levels += [(-level, rise + k * STEP + 2 * level * STEP) for level in range(1, REACH // 2 + 1)]
            for level, cost in levels:
                jog = lay.snap(y + toward * level * STEP)
                found.append((cost, [(x, y), (x, jog), (column, jog), (column, bus_y)]))
    found.sort(key=lambda item: item[0])
    return [points for _, points in found]


def path_boxes(points):
    boxes = []
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if (x1, y1) != (x2, y2):
            boxes.append(segment(x1, y1, x2, y2))
    return boxes


def joined(bus, column):
    """Boxes that land a column on the bus: a via4 pad, or a bridge to a column too near
    for a via4 of its own."""
    near = [other for other in bus.columns if abs(other - column) < VIA4_SIZE * 2 - 1e-6]
    if not near:
        return [centred(column, bus.y, VIA4_PAD4)], True
    return [segment(column, bus.y, near[0], bus.y, VIA4_PAD4)], False


def add(metal4, bus, boxes, column, cut, span):
    bus.x1, bus.x2 = span
    for box in boxes:
        metal4.add(box, bus.net)
    bus.paths.append(boxes)
    if cut:
        bus.columns.append(column)
    else:
        bus.reached.append(column)


def crowds(boxes, waiting, net):
    """True if a box comes within WAIT_ROOM of a port of another net still to be routed."""
    for other, px, py in waiting:
        if other != net and any(overlaps(grown(box, WAIT_ROOM), (px, py, px, py)) for box in boxes):
            return True
    return False


def route_port(metal4, buses, bus, x, y, outline, waiting=()):
    for points in candidates(x, y, bus.y, outline):
        if not inside(points[-1][0], outline):
            continue
        span = stretched(buses, bus, points[-1][0], outline)
        if span is None:
            continue
        landing, cut = joined(bus, points[-1][0])
        boxes = path_boxes(points) + landing
        if crowds(boxes, waiting, bus.net):
            continue
        if all(metal4.clear(box, bus.net) for box in boxes):
            add(metal4, bus, boxes, points[-1][0], cut, span)
            return points
    points = maze_path(metal4, buses, bus, x, y, outline)
    if points is not None:
        span = stretched(buses, bus, points[-1][0], outline)
        boxes = path_boxes(points) + [centred(points[-1][0], bus.y, VIA4_PAD4)]
        if span is not None and all(metal4.clear(box, bus.net) for box in boxes):
            add(metal4, bus, boxes, points[-1][0], True, span)
            return points
    raise RouteError(f"no metal 4 path from the {bus.net} port at ({x:.3f}, {y:.3f}) um to its "
                     f"bus at y = {bus.y:.3f} um")


def maze_path(metal4, buses, bus, x, y, outline):
    """A path over the search grid, where no jog reaches the bus."""
    grid = metal4.grid(outline)
    row = int(round((bus.y - grid.y0) / maze.GRID))
    if abs(grid.point(0, row)[1] - bus.y) > 1e-6:
        raise RouteError(f"bus {bus.net} at y = {bus.y:.3f} um lies off the search grid")

    stubs = {}
    i0, j0 = int((x - grid.x0) // maze.GRID), int((y - grid.y0) // maze.GRID)
    for i in (i0, i0 + 1):
        for j in (j0, j0 + 1):
            if not (0 <= i < grid.nx and 0 <= j < grid.ny):
                continue
            xn, yn = grid.point(i, j)
            points = [(x, y), (xn, y), (xn, yn)]
            if all(metal4.clear(box, bus.net) for box in path_boxes(points)):
                stubs[(i, j)] = points

    targets = set()
    for i in range(grid.nx):
        column = grid.point(i, row)[0]
        if any(abs(column - other) < 2 * VIA4_SIZE for other in bus.columns + bus.reached):
            continue
        if not inside(column, outline):
            continue
        if stretched(buses, bus, column, outline) is None:
            continue
        if metal4.clear(centred(column, bus.y, VIA4_PAD4), bus.net):
            targets.add((i, row))

    nodes = maze.search(grid, bus.net, set(stubs), targets)
    if nodes is None:
        return None
    points = stubs[nodes[0]][:-1] + [grid.point(*node) for node in maze.corners(nodes)]
    return [point for index, point in enumerate(points) if index == 0 or point != points[index - 1]]


def route(ports, outline, obstacles=(), edges=None, plates=()):
    """Route every net of ports, a list of (net, x, y, direction), over the outline.

    Each port is the metal 4 pad of a via stack, and each of plates, as (net,
    x, y), a point on a metal 4 plate that obstacles hold. obstacles are
    metal 4 boxes as (x1, y1, x2, y2, net) that a path of another net keeps
    clear of. A port that finds no path goes first in the next try, up to
    RETRIES tries. Returns the buses by net and the fans of dense port rows.
    """
    nets = {}
    for net, x, y, _ in ports:
        nets.setdefault(net, []).append((x, y))
    for net, x, y in plates:
        nets.setdefault(net, []).append((x, y))
    alone = sorted(net for net, points in nets.items() if len(points) < 2 and net not in (edges or {}))
    if alone:
        raise RouteError(f"net {alone[0]} has one port and no pin, so it joins nothing")

    first = []
    for _ in range(RETRIES):
        try:
            return attempt(ports, outline, obstacles, edges, plates, nets, first)
        except Stuck as stuck:
            if stuck.start in first:
                raise RouteError(stuck.message)
            first.insert(0, stuck.start)
    raise RouteError(f"{stuck.message}, after {RETRIES} tries")


class Stuck(RouteError):
    def __init__(self, start, message):
        super().__init__(message)
        self.start, self.message = start, message


def attempt(ports, outline, obstacles, edges, plates, nets, first):
    """One try of route(), the starts in first taken before the rest."""
    # metal 4 wider than 3 um keeps 0.4 um from other nets (met4.5b)
    metal4 = Metal4()
    for x1, y1, x2, y2, net in obstacles:
        wide = min(x2 - x1, y2 - y1) > WIDE
        metal4.add(grown((x1, y1, x2, y2), WIDE_SPACE - SPACE4) if wide else (x1, y1, x2, y2), net)
    for net, x, y, outward in ports:
        metal4.add(pad(x, y, outward), net)

    buses = place_buses(nets, outline, edges)
    starts, fans = fan_out(ports, [buses[net].y - y for net, _, y, _ in ports])
    for x1, y1, x2, y2, net in fans:
        metal4.add((x1, y1, x2, y2), net)
    starts = starts + list(plates)

    # straight paths first, so a jog never takes a column that a port could drop along
    def rank(start):
        return (first.index(start) if start in first else len(first),
                -abs(buses[start[0]].y - start[2]))
    later = []
    for net, x, y in sorted(starts, key=rank):
        bus = buses[net]
        span = stretched(buses, bus, x, outline) if inside(x, outline) else None
        landing, cut = joined(bus, x)
        boxes = path_boxes([(x, y), (x, bus.y)]) + landing
        if span is not None and all(metal4.clear(box, net) for box in boxes):
            add(metal4, bus, boxes, x, cut, span)
        else:
            later.append((net, x, y))
    later.sort(key=rank)
    metal4.grid(outline, [(x, y) for _, x, y in later])
    for index, (net, x, y) in enumerate(later):
        metal4.nodes.keep_clear(x, y, cost=-maze.CLEAR_COST)
        try:
            route_port(metal4, buses, buses[net], x, y, outline, later[index + 1:])
        except RouteError as error:
            raise Stuck((net, x, y), str(error))

    return buses, fans


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

def pad(x, y, outward):
    """Metal 3 or metal 4 pad of a via stack, long enough for the least area, grown outward."""
    near, far = PAD / 2, PAD_LONG - PAD / 2
    low, high = (near, far) if outward > 0 else (far, near)
    return (lay.snap(x - PAD / 2), lay.snap(y - low), lay.snap(x + PAD / 2), lay.snap(y + high))


def closed(boxes, gap=SPACE4):
    """Merged boxes with gaps and notches narrower than gap filled."""
    merged = db.Region([lay.um_box(*box) for box in boxes]).merged()
    grow = lay.to_dbu(gap / 2)
    return merged.sized(grow).sized(-grow).merged()


def draw(cell, ports, buses, fans=(), plates=()):
    """Via stacks on the ports, then each net's metal 4 and its metal 5 bus.

    plates are the cells' own metal 4 as (x1, y1, x2, y2, net). A path that
    ends near a plate of its net is joined to it, because the gap would break
    the spacing of wide metal 4 (met4.5b).
    """
    layout = cell.layout()
    metal4 = {}
    for net, x, y, outward in ports:
        lay.rect(cell, kit.MET2, *centred(x, y, PAD))
        lay.rect(cell, kit.VIA2, *centred(x, y, kit.VIA2_SIZE))
        lay.rect(cell, kit.MET3, *pad(x, y, outward))
        lay.rect(cell, kit.VIA3, *centred(x, y, kit.VIA2_SIZE))
        metal4.setdefault(net, []).append(pad(x, y, outward))
    for x1, y1, x2, y2, net in fans:
        metal4.setdefault(net, []).append((x1, y1, x2, y2))
    for bus in buses.values():
        lay.rect(cell, kit.MET5, bus.x1, bus.y - BUS / 2, bus.x2, bus.y + BUS / 2)
        for boxes in bus.paths:
            metal4.setdefault(bus.net, []).extend(boxes)
        for column in bus.columns:
            lay.rect(cell, kit.VIA4, *centred(column, bus.y, VIA4_SIZE))
    for net, boxes in metal4.items():
        own = [box[:4] for box in plates if box[4] == net]
        drawn = closed(boxes + own, WIDE_SPACE) - db.Region([lay.um_box(*box) for box in own])
        cell.shapes(lay.layer(layout, kit.MET4)).insert(drawn)
