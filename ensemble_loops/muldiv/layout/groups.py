# -----------------------------------------------------------------------------
# groups.py   Cells of several devices in the muldiv block
# -----------------------------------------------------------------------------

from dataclasses import dataclass
from functools import lru_cache
from itertools import combinations

import klayout.db as db

from ...flow import kit
from ...flow import layout as lay
from ...flow import netlist
from ...flow.curves import MODELS
from ...flow.params import on_grid
from ...primitives import guard_ring as ring
from ...primitives.guard_ring import GuardRing
from ...primitives.unit_rows import generated
from ..sizing import area, floorplan
from ..sizing.shapes import DEVICE_GAP
from .built import PORT_SPACE, Built, Port
from .group_rows import Wiring, rows_of, source_bar, wire_device

# cell of the layout, cell of the floorplan, outer ring, net of a shared ring
GROUPS = {
    "substrate": ("substrate_nfets", "substrate nfets",    "ptap",       "VSS"),
    "bias":      ("bias_pfets",      "bias pfets",         "nwell",      "VDD"),
    "stack":     ("startup_stack",   "start-up stack",     "nwell",      None),
    "well":      ("shared_well",     "shared deep n-well", "deep_nwell", "VDD"),
}

TERMINALS = ("D", "G", "S", "B")
PREFIX    = "sky130_fd_pr__"

# layers that make the outline of a cell, and those left to the block
OUTLINE = (kit.DNWELL, kit.NWELL, kit.HVI, kit.PSDM, kit.NSDM, kit.TAP)
ABOVE   = (kit.VIA2, kit.MET3, kit.VIA3, kit.MET4, kit.VIA4, kit.MET5, kit.CAPM)
LANDING = 0.40     # side of a port's metal 2 landing


@dataclass(frozen=True)
class Member:
    """One element of the schematic, its units drawn as the fingers of one device."""

    name: str
    part: object
    nets: dict
    count: int
    element: object


@lru_cache(maxsize=4)
def plan_of(design):
    return area.block_plan(design)


def predicted(design, which):
    """The floorplan's cell for a group, and the count of rows in its shape."""
    if which not in GROUPS:
        raise lay.LayoutError(f"no device group '{which}', only {', '.join(GROUPS)}")
    name = GROUPS[which][1]
    found = [cell for cell in plan_of(design).cells if cell.name == name]
    if len(found) != 1:
        raise lay.LayoutError(f"the floorplan holds {len(found)} cells named '{name}'")
    words = found[0].shape.split()
    if not words or not words[0].isdigit():
        raise lay.LayoutError(f"{name}: shape '{found[0].shape}' gives no count of rows")
    return found[0], int(words[0])


def members_of(design, which):
    """Every element of a group as the schematic gives it, checked for a drawable MOS."""
    cell, _ = predicted(design, which)
    found = area.elements(design)
    parts = area.parts_of(found)
    members = []
    for name in cell.members:
        if name not in found:
            raise lay.LayoutError(f"{cell.name}: {name} is not in the muldiv schematic")
        element, count = found[name]
        model = f"{PREFIX}{element.attrs.get('model', '')}"
        if name not in parts or MODELS.get(element.kind) != model:
            raise lay.LayoutError(f"{cell.name}: {name} is a {element.kind} of model "
                                  f"'{element.attrs.get('model')}', and only "
                                  f"{' and '.join(MODELS.values())} are drawn here")
        missing = [terminal for terminal in TERMINALS if terminal not in element.nets]
        if missing:
            raise lay.LayoutError(f"{cell.name}: {name} has no net on {', '.join(missing)}")
        if element.nets["S"] != element.nets["B"]:
            raise lay.LayoutError(f"{cell.name}: {name} has its body on {element.nets['B']}, "
                                  f"not on its source {element.nets['S']}")
        members.append(Member(name, parts[name], dict(element.nets), count, element))
    return members


def devices_of(layout, members, out_dir):
    found = {}
    for member in members:
        part = member.part
        device = generated(layout, part.finger_w, part.l, part.fingers, out_dir, part.model)
        for pair in (kit.VIA1, kit.MET2):
            if not lay.region(device.cell, pair).is_empty():
                raise lay.LayoutError(f"{device.cell.name}: the generator drew on layer "
                                      f"{pair}, which the group's wiring owns")
        found[member.name] = device
    return found


# -----------------------------------------------------------------------------
# Rings of rows
# -----------------------------------------------------------------------------

def check_ring_net(members, kind, net):
    for member in members:
        if member.nets["S"] != net:
            raise lay.LayoutError(f"{member.name}: source on {member.nets['S']}, and the "
                                  f"{kind} ring of its group ties every source to {net}")


def ring_of_rows(wiring, members, devices, count, kind, net):
    """Devices in count rows of one ring, every source on the ring's tap."""
    items = [(member, *member.part.clear_box()) for member in members]
    placed, width, height = rows_of(items, DEVICE_GAP, count)
    taps = GuardRing.draw(wiring.cell, 0.0, 0.0, width, height, kind)
    wiring.tap(net, taps["B"])
    bars = {}
    for member, x, y in placed:
        top = wire_device(wiring, devices[member.name], x, y, member.nets, member.name)
        bars[y] = min(top, bars.get(y, top))
    for top in bars.values():
        source_bar(wiring.cell, taps["B"][0], taps["B"][2], top)


def ring_each(wiring, members, devices, count):
    """An n-well ring for each pfet, its tap on the pfet's source, the rings in rows."""
    outer = ring.OUTERS["nwell"]
    items = [(member, *[lay.snap(side + 2 * outer) for side in member.part.clear_box()])
             for member in chained(members)]
    space = floorplan.gap("nwell", "nwell")
    placed, _, _ = rows_of(items, space, count, keep_order=True)
    tops = {}
    for member, x, y in placed:
        tops[y] = max(tops.get(y, y), y + lay.snap(member.part.clear_box()[1] + 2 * outer))
    wiring.channels += [lay.snap(top + space / 2) for top in sorted(tops.values())[:-1]]
    for member, x, y in placed:
        width, height = member.part.clear_box()
        x0, y0 = lay.snap(x + outer), lay.snap(y + outer)
        taps = GuardRing.draw(wiring.cell, x0, y0, x0 + width, y0 + height, "nwell")
        wiring.tap(member.nets["S"], taps["B"])
        top = wire_device(wiring, devices[member.name], x0, y0, member.nets, member.name)
        source_bar(wiring.cell, taps["B"][0], taps["B"][2], top)


def chained(members):
    """Members from the one whose source no other drives, each drain the next source,
    as far as the chain goes, the rest after in their order."""
    drains = {member.nets["D"] for member in members}
    left = list(members)
    order = []
    while left:
        head = next((member for member in left if member.nets["S"] not in drains), left[0])
        while head is not None:
            order.append(head)
            left.remove(head)
            head = next((member for member in left if member.nets["S"] == head.nets["D"]), None)
        drains = {member.nets["D"] for member in left}
    return order


# -----------------------------------------------------------------------------
# Shared deep n-well
# -----------------------------------------------------------------------------

def hole_places(members, count):
    """Clear boxes of the holes in count rows, as the floorplan predicts them."""
    items = sorted(((member.part.clear_box(), member) for member in members),
                   key=lambda item: (-item[0][0], item[1].name))
    rows = [[] for _ in range(count)]
    for box, member in items:
        min(rows, key=lambda row: sum(size[0] for size, _ in row)).append((box, member))
    if not all(rows):
        raise lay.LayoutError(f"{len(members)} holes fill no {count} rows")
    holes, y = [], 0.0
    for row in rows:
        x = 0.0
        for (width, height), member in row:
            holes.append((member, (lay.snap(x), lay.snap(y), width, height)))
            x += width + ring.STRIP
        y += max(height for (_, height), _ in row) + ring.STRIP
    return holes


def shared_well(wiring, members, devices, count):
    """One deep n-well with a p-well hole for each device, each hole's tap on its source."""
    holes = hole_places(members, count)
    taps = GuardRing.draw_shared(wiring.cell, [box for _, box in holes])
    wells = None
    for index, (member, (x, y, width, height)) in enumerate(holes, start=1):
        box = taps[f"B{index}"]
        wiring.tap(member.nets["S"], box)
        top = wire_device(wiring, devices[member.name], x, y, member.nets, member.name)
        source_bar(wiring.cell, box[0], box[2], top)

        # the n+ strips around every hole are one tap
        reach = ring.STRIP_NTAP_OUT
        key = wiring.tap("VDD", (x - reach, y - reach, x + width + reach, y + height + reach))
        if wells is not None:
            wiring.union(key, wells)
        wells = key


# -----------------------------------------------------------------------------
# Cells
# -----------------------------------------------------------------------------

def build(layout, design, out_dir, which):
    cell_name, floor_name, kind, net = GROUPS[which]
    cell, count = predicted(design, which)
    members = members_of(design, which)
    if which in ("substrate", "bias"):
        check_ring_net(members, kind, net)
    devices = devices_of(layout, members, out_dir)

    top = layout.create_cell(cell_name)
    wiring = Wiring(top)
    if which == "stack":
        ring_each(wiring, members, devices, count)
    elif which == "well":
        shared_well(wiring, members, devices, count)
    else:
        ring_of_rows(wiring, members, devices, count, kind, net)
    wiring.join()
    ports = wiring.ports()

    # outline to the origin
    box = outline_of(top)
    top.transform(db.Trans(db.Vector(-box.left, -box.bottom)))
    shift_x, shift_y = -box.left * lay.DBU, -box.bottom * lay.DBU
    ports = [Port(port.net, lay.snap(port.x + shift_x), lay.snap(port.y + shift_y))
             for port in ports]
    built = Built(top, lay.snap(box.width() * lay.DBU), lay.snap(box.height() * lay.DBU),
                  ports, [], tuple(member.name for member in members))

    wanted = device_nets(members) | ({net} if net else set())
    if nets_of(built) != wanted:
        raise lay.LayoutError(f"{cell_name}: ports on {sorted(nets_of(built))}, devices on "
                              f"{sorted(wanted)}")
    return built


def substrate_cell(layout, design, out_dir):
    """MNA, MNC and the other substrate nfets in rows of one p+ tap ring on VSS."""
    return build(layout, design, out_dir, "substrate")


def bias_cell(layout, design, out_dir):
    """The bias pfets in rows of one n-well ring on VDD."""
    return build(layout, design, out_dir, "bias")


def stack_cell(layout, design, out_dir):
    """The start-up stack, each pfet in an n-well ring on its own source."""
    return build(layout, design, out_dir, "stack")


def well_cell(layout, design, out_dir):
    """The followers, NK, its stack, NR2 and the buffer pair in holes of one deep n-well."""
    return build(layout, design, out_dir, "well")


CELLS = {"substrate": substrate_cell, "bias": bias_cell, "stack": stack_cell, "well": well_cell}


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

def outline_of(cell):
    """Bounding box (dbu) of the wells, implants and taps of a cell."""
    outline = db.Region()
    for pair in OUTLINE:
        outline += lay.region(cell, pair)
    if outline.is_empty():
        raise lay.LayoutError(f"{cell.name}: no well, implant or tap to take the outline from")
    return outline.bbox()


def port_problems(built):
    """Every way in which a built cell breaks the port contract, as text."""
    problems = []
    for pair in ABOVE:
        if not lay.region(built.cell, pair).is_empty():
            problems.append(f"shapes on layer {pair[0]}/{pair[1]}, which the block owns")
    metal = lay.region(built.cell, kit.MET2)
    half = LANDING / 2
    for port in built.ports:
        where = f"port {port.net} at ({port.x:g}, {port.y:g})"
        if not (on_grid(port.x, kit.GRID) and on_grid(port.y, kit.GRID)):
            problems.append(f"{where} is off the {kit.GRID} um grid")
        landing = db.Region(lay.um_box(port.x - half, port.y - half, port.x + half, port.y + half))
        if not (landing - metal).is_empty():
            problems.append(f"{where} has no {LANDING} um metal 2 landing")
    for first, second in combinations(built.ports, 2):
        distance = max(abs(first.x - second.x), abs(first.y - second.y))
        if distance < PORT_SPACE - 1e-9:
            problems.append(f"ports {first.net} and {second.net} at ({first.x:g}, {first.y:g}) "
                            f"are {distance:.3f} um apart, under {PORT_SPACE} um")
    for polygon in metal.each():
        inside = {port.net for port in built.ports
                  if polygon.inside(db.Point(lay.to_dbu(port.x), lay.to_dbu(port.y)))}
        if len(inside) > 1:
            problems.append(f"ports of {', '.join(sorted(inside))} share one piece of metal 2")
    return problems


# -----------------------------------------------------------------------------
# Nets and views
# -----------------------------------------------------------------------------

def device_nets(members):
    return {member.nets[terminal] for member in members for terminal in TERMINALS}


def nets_of(built):
    return {port.net for port in built.ports}


def subckt(design, which):
    """The group's elements as the schematic has them, one line per unit."""
    cell_name, _, _, net = GROUPS[which]
    members = members_of(design, which)
    ports = sorted(device_nets(members) | ({net} if net else set()))
    lines = []
    for member in members:
        attrs = member.element.attrs
        for unit in range(member.count):
            name = member.name if member.count == 1 else f"{member.name}_{unit}"
            lines.append(netlist.mosfet(name, *(member.nets[terminal] for terminal in TERMINALS),
                                        MODELS[member.element.kind], float(attrs["W"]),
                                        float(attrs["L"]), int(attrs["nf"])))
    return netlist.subckt(cell_name, ports, lines)


def write_alone(built, path):
    """The cell as the only top cell of a GDS, with a metal 2 pin on every port."""
    layout = lay.new_layout()
    top = layout.create_cell(built.cell.name)
    top.copy_tree(built.cell)
    half = 0.2
    for port in built.ports:
        lay.pin(top, kit.MET2, port.net, port.x - half, port.y - half, port.x + half,
                port.y + half)
    layout.write(str(path))
    return path
