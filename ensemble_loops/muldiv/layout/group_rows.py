# -----------------------------------------------------------------------------
# group_rows.py   Wired devices in rows and their metal 2 joins
# -----------------------------------------------------------------------------

from ...flow import device as dev
from ...flow import kit
from ...flow import layout as lay
from ...primitives.translinear_quad import LEFT_ROOM
from ..sizing.shapes import packed, row_length
from .boxes import grown
from .built import PORT_SPACE, Port

WIRE        = 0.40     # metal 2 bars, joins and via pads
HALF        = WIRE / 2
MET2_SPACE  = 0.14     # m2.2
VIA_PITCH   = 0.40     # via1 centres, unless on the same spot
BAR_INSET   = 0.35     # drain bar centre below the top of the diffusion
NARROW_W    = 1.50     # below it the drain via sits mid-diffusion
GATE_BAR    = 0.40     # joined gate contacts
GATE_REACH  = 0.30     # gate bar beyond the device's left edge, for its via
SOURCE_GAP  = 0.15     # source bar below the strips (m1.2 asks 0.14)
SOURCE_BAR  = 0.30
EPSILON     = 1e-6

# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------


def rows_of(items, space, count, keep_order=False):
    """Items (key, width, height) widest first into the shortest row, as the floorplan
    predicts them, rows from the bottom; returns [(key, x, y)], width and height.

    With keep_order set and every item of one size, the rows take the items in
    the order given, which the floorplan cannot tell apart.
    """
    rows = packed(items, space, count)
    if rows is None:
        raise lay.LayoutError(f"{len(items)} devices fill no {count} rows")
    if keep_order and len({(width, height) for _, width, height in items}) == 1:
        queue = list(items)
        rows = [[queue.pop(0) for _ in row] for row in rows]

    placed, y = [], 0.0
    for row in rows:
        x = 0.0
        for key, width, _ in row:
            placed.append((key, x, y))
            x = lay.snap(x + width + space)
        y = lay.snap(y + max(height for _, _, height in row) + space)
    return placed, lay.snap(max(row_length(row, space) for row in rows)), lay.snap(y - space)


# -----------------------------------------------------------------------------
# Metal 2 ledger
# -----------------------------------------------------------------------------

def overlap(first, second):
    """Boxes that share area or an edge."""
    return (first[0] <= second[2] + EPSILON and second[0] <= first[2] + EPSILON
            and first[1] <= second[3] + EPSILON and second[1] <= first[3] + EPSILON)


def near(first, second):
    """Boxes closer than the metal 2 spacing, without touching."""
    return overlap(grown(first, MET2_SPACE - EPSILON), second)


def segment(x1, y1, x2, y2):
    return (min(x1, x2) - HALF, min(y1, y2) - HALF, max(x1, x2) + HALF, max(y1, y2) + HALF)


def detour(start, end, y, vias):
    """Up or down from start to a channel at y, along it, and on to end."""
    (xa, ya), (xb, yb) = start, end
    length = abs(ya - y) + abs(xa - xb) + abs(y - yb)
    return (length, [(xa, ya, xa, y), (xa, y, xb, y), (xb, y, xb, yb)], vias)


class Wiring:
    """Metal 2 and via1 of a cell, each shape with its net and its connected group.

    Keys are ("node", index) for a via1 with its pads, and ("tap", index) for a
    tap ring, whose metal 1 a via may land on anywhere along its middle line.
    """

    def __init__(self, cell):
        self.cell = cell
        self.metal = []          # (box, net, key)
        self.nodes = []          # (net, x, y)
        self.taps = []           # (net, outer box)
        self.parent = {}
        self.channels = []       # y of free lines that joins may detour along

    # groups
    def find(self, key):
        self.parent.setdefault(key, key)
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def union(self, first, second):
        self.parent[self.find(first)] = self.find(second)

    def net(self, key):
        return (self.nodes if key[0] == "node" else self.taps)[key[1]][0]

    # drawing
    def clear(self, boxes, net):
        for box in boxes:
            for other, other_net, _ in self.metal:
                if overlap(box, other):
                    if other_net != net:
                        return False
                elif near(box, other):
                    return False
        return True

    def vias_clear(self, points):
        for x, y in points:
            for _, vx, vy in self.nodes:
                distance = max(abs(vx - x), abs(vy - y))
                if EPSILON < distance < VIA_PITCH - EPSILON:
                    return False
        return True

    def add(self, box, net, key):
        for other, other_net, other_key in self.metal:
            if other_net == net and overlap(box, other):
                self.union(key, other_key)
        self.metal.append((box, net, key))
        self.find(key)
        lay.rect(self.cell, kit.MET2, *box)

    def via(self, net, x, y):
        x, y = lay.snap(x), lay.snap(y)
        for index, (other_net, vx, vy) in enumerate(self.nodes):
            if (vx, vy) == (x, y):
                if other_net != net:
                    raise lay.LayoutError(f"via of {net} on one of {other_net} at ({x}, {y})")
                return ("node", index)
        key = ("node", len(self.nodes))
        self.nodes.append((net, x, y))
        cut = kit.VIA1_SIZE / 2
        lay.rect(self.cell, kit.MET1, *segment(x, y, x, y))
        lay.rect(self.cell, kit.VIA1, x - cut, y - cut, x + cut, y + cut)
        self.add(segment(x, y, x, y), net, key)
        return key

    def wire(self, net, key, x1, y1, x2, y2):
        self.add(segment(x1, y1, x2, y2), net, key)

    def tap(self, net, box):
        key = ("tap", len(self.taps))
        self.taps.append((net, tuple(box)))
        self.find(key)
        return key

    # joins
    def lines(self, key):
        """Middle lines of a tap ring, as (x1, y1, x2, y2) where a via pad fits."""
        x1, y1, x2, y2 = self.taps[key[1]][1]
        middle = kit.TAP_WIDTH / 2
        left, right = lay.snap(x1 + middle), lay.snap(x2 - middle)
        bottom, top = lay.snap(y1 + middle), lay.snap(y2 - middle)
        return [(left, bottom, left, top), (right, bottom, right, top),
                (left, bottom, right, bottom), (left, top, right, top)]

    def routes(self, first, second):
        """Candidate joins as (length, pieces, vias) where pieces are segments."""
        found = []
        if first[0] == "tap":
            first, second = second, first
        if first[0] == "node" and second[0] == "node":
            _, xa, ya = self.nodes[first[1]]
            _, xb, yb = self.nodes[second[1]]
            for corner in ((xb, ya), (xa, yb)):
                found.append((abs(xa - xb) + abs(ya - yb),
                              [(xa, ya, *corner), (*corner, xb, yb)], []))
            found += [detour((xa, ya), (xb, yb), y, []) for y in self.all_channels()]
        elif first[0] == "node":
            _, xa, ya = self.nodes[first[1]]
            for lx1, ly1, lx2, ly2 in self.lines(second):
                if lx1 == lx2 and ly1 <= ya <= ly2:
                    end = (lx1, ya)
                elif ly1 == ly2 and lx1 <= xa <= lx2:
                    end = (xa, ly1)
                else:
                    if ly1 == ly2:
                        end = (lay.snap(min(max(xa, lx1), lx2)), ly1)
                        found += [detour((xa, ya), end, y, [end]) for y in self.all_channels()]
                    continue
                found.append((abs(end[0] - xa) + abs(end[1] - ya), [(xa, ya, *end)], [end]))
        else:
            found += self.tap_routes(first, second)
        return found

    def all_channels(self):
        lines = {line[1] for index in range(len(self.taps))
                 for line in self.lines(("tap", index)) if line[1] == line[3]}
        return sorted(lines | set(self.channels))

    def tap_routes(self, first, second):
        """Straight joins between facing sides of two tap rings."""
        found = []
        for line_a in self.lines(first):
            for line_b in self.lines(second):
                vertical = line_a[0] == line_a[2] and line_b[0] == line_b[2]
                horizontal = line_a[1] == line_a[3] and line_b[1] == line_b[3]
                if vertical:
                    low, high = max(line_a[1], line_b[1]), min(line_a[3], line_b[3])
                    if high < low:
                        continue
                    for y in (low, (low + high) / 2, high):
                        y = lay.snap(y)
                        ends = [(lay.snap(line_a[0]), y), (lay.snap(line_b[0]), y)]
                        found.append((abs(line_a[0] - line_b[0]), [(*ends[0], *ends[1])], ends))
                elif horizontal:
                    low, high = max(line_a[0], line_b[0]), min(line_a[2], line_b[2])
                    if high < low:
                        continue
                    for x in (low, (low + high) / 2, high):
                        x = lay.snap(x)
                        ends = [(x, lay.snap(line_a[1])), (x, lay.snap(line_b[1]))]
                        found.append((abs(line_a[1] - line_b[1]), [(*ends[0], *ends[1])], ends))
        return found

    def crosses(self, pieces):
        """A route from one side of a channel to the other."""
        low, high = sorted((pieces[0][1], pieces[-1][3]))
        return any(low + EPSILON < channel < high - EPSILON for channel in self.channels)

    def try_join(self, first, second, crossing=True):
        net = self.net(first)
        for _, pieces, vias in sorted(self.routes(first, second), key=lambda route: route[0]):
            if not crossing and self.crosses(pieces):
                continue
            boxes = [segment(*piece) for piece in pieces] + [segment(x, y, x, y) for x, y in vias]
            if not (self.clear(boxes, net) and self.vias_clear(vias)):
                continue
            for x, y in vias:
                self.union(self.via(net, x, y), first)
            for piece in pieces:
                self.wire(net, first, *piece)
            self.union(first, second)
            return True
        return False

    def corner(self, key):
        if key[0] == "node":
            return self.nodes[key[1]][1:]
        return self.taps[key[1]][1][:2]

    def join(self, nets=None):
        """Join the pieces of each net in metal 2 where a straight, bent or detoured line
        is free, shortest first.

        Of joins of one length the one nearest the lower-left corner goes first, so
        that ties leave the middle of the cell free for longer ones.
        """
        keys = [("node", index) for index in range(len(self.nodes))]
        keys += [("tap", index) for index in range(len(self.taps))]
        pairs = []
        for index, first in enumerate(keys):
            for second in keys[index + 1:]:
                net = self.net(first)
                if net != self.net(second) or (nets is not None and net not in nets):
                    continue
                routes = self.routes(first, second)
                if routes:
                    place = min(self.corner(first), self.corner(second))
                    pairs.append((round(min(route[0] for route in routes), 6), place,
                                  first, second))
        # Joins within a band between channels go first, so that the channels stay
        # free for joins from band to band.
        for crossing in (False, True):
            for _, _, first, second in sorted(pairs, key=lambda pair: pair[:2]):
                if self.find(first) != self.find(second):
                    self.try_join(first, second, crossing)

    # ports
    def groups(self):
        found = {}
        for key in list(self.parent):
            found.setdefault(self.find(key), []).append(key)
        return found

    def ports(self):
        """One port on each group of connected metal, at a via at least PORT_SPACE from
        every other port; a tap ring alone gets a via of its own."""
        chosen = []

        def free(x, y):
            return all(max(abs(x - port.x), abs(y - port.y)) >= PORT_SPACE - EPSILON
                       for port in chosen)

        groups = sorted(self.groups().values(),
                        key=lambda keys: (sum(key[0] == "node" for key in keys), str(keys[0])))
        for keys in groups:
            net = self.net(keys[0])
            spots = [self.nodes[key[1]][1:] for key in keys if key[0] == "node"]
            spot = next((spot for spot in spots if free(*spot)), None)
            if spot is None:
                spot = self.tap_spot([key for key in keys if key[0] == "tap"], net, free)
            if spot is None:
                raise lay.LayoutError(f"no room for a port of {net} at {PORT_SPACE} um "
                                      "from the others")
            chosen.append(Port(net, *spot))
        return chosen

    def tap_spot(self, taps, net, free):
        for key in taps:
            for x1, y1, x2, y2 in self.lines(key):
                steps = int(max(x2 - x1, y2 - y1) / VIA_PITCH) + 1
                for step in range(steps):
                    offset = (step + 1) // 2 * (1 if step % 2 else -1) * VIA_PITCH
                    x = lay.snap((x1 + x2) / 2 + (offset if y1 == y2 else 0))
                    y = lay.snap((y1 + y2) / 2 + (offset if x1 == x2 else 0))
                    if not (x1 - EPSILON <= x <= x2 + EPSILON
                            and y1 - EPSILON <= y <= y2 + EPSILON):
                        continue
                    if free(x, y) and self.clear([segment(x, y, x, y)], net) \
                            and self.vias_clear([(x, y)]):
                        self.union(self.via(net, x, y), key)
                        return (x, y)
        return None


# -----------------------------------------------------------------------------
# Wired device
# -----------------------------------------------------------------------------

def wire_device(wiring, device, x, y, nets, name):
    """Device with its clear box's lower-left corner at (x, y): drains joined on a
    metal 2 bar, gate contacts on a metal 1 bar with a via left of the device.

    Returns the source strips, which the caller ties to the ring below the row,
    and the bottom of the diffusion.
    """
    cell = wiring.cell
    dx, dy = dev.place(cell, device, lay.snap(x + LEFT_ROOM), y)
    strips = [(x1 + dx, y1 + dy, x2 + dx, y2 + dy) for x1, y1, x2, y2 in device.strips]
    gates = [(x1 + dx, y1 + dy, x2 + dx, y2 + dy) for x1, y1, x2, y2 in device.gates]
    diff_y1, diff_y2 = device.diff[1] + dy, device.diff[3] + dy
    device_x1 = device.bbox[0] + dx

    # drains
    width = diff_y2 - diff_y1
    drains = [lay.snap((box[0] + box[2]) / 2) for box in strips[1::2]]
    if width < NARROW_W - EPSILON:
        if len(drains) > 1:
            raise lay.LayoutError(f"{name}: fingers of {width:g} um leave no room for a "
                                  "drain bar, so only one finger is drawn")
        y_drain = lay.snap((diff_y1 + diff_y2) / 2)
    else:
        y_drain = lay.snap(diff_y2 - BAR_INSET)
    keys = [wiring.via(nets["D"], x_drain, y_drain) for x_drain in drains]
    if len(drains) > 1:
        wiring.wire(nets["D"], keys[0], drains[0], y_drain, drains[-1], y_drain)

    # gate
    gate_y1 = min(box[1] for box in gates)
    lay.rect(cell, kit.MET1, device_x1 - GATE_REACH, gate_y1, max(box[2] for box in gates),
             gate_y1 + GATE_BAR)
    wiring.via(nets["G"], device_x1 - GATE_REACH + HALF, gate_y1 + GATE_BAR / 2)

    # sources down to the bar below the row
    bar_top = lay.snap(diff_y1 - SOURCE_GAP)
    for box in strips[0::2]:
        lay.rect(cell, kit.MET1, box[0], bar_top - SOURCE_BAR, box[2], box[1] + SOURCE_GAP)
    return bar_top


def source_bar(cell, x1, x2, bar_top):
    lay.rect(cell, kit.MET1, x1, bar_top - SOURCE_BAR, x2, bar_top)
