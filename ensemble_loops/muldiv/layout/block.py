# -----------------------------------------------------------------------------
# block.py   Whole multiplier/divider layout from the design
# -----------------------------------------------------------------------------

import argparse
import itertools
import sys
from pathlib import Path

import klayout.db as db

from ...flow import kit
from ...flow import layout as lay
from ...primitives.translinear_quad import TranslinearQuad
from ...primitives.trim_dac import TrimDac
from .. import design as block
from ..sizing import area, floorplan
from . import router
from .built import Built, Port

NAME = "muldiv"
PINS = ("I_A", "I_B", "I_C", "I_OUT", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "VDD", "VSS")
PROBED = ("m", "g", "a", "c", "vk", "d_o")
PIN_SIZE  = 1.6      # square metal 5 pin at a bus end
PIN_REACH = 0.5      # via stack past a primitive's metal 2 pin
FACING    = 6.0      # reach of a capacitor's plate over pins above or below it
SIDE      = 1.5      # and beside it
ORDER_LIMIT = 6      # stacks of a row reordered by trying every order


# -----------------------------------------------------------------------------
# Cells
# -----------------------------------------------------------------------------

def imported(layout, gds, name, element, design):
    """A primitive's GDS copied in as a subcell, its metal 2 pins as ports of block nets."""
    source = db.Layout()
    source.read(str(gds))
    top = source.top_cell()
    cell = layout.create_cell(name)
    cell.copy_tree(top)
    x1, y1, x2, y2 = lay.bbox_um(cell)
    moved = db.Trans(db.Vector(-lay.to_dbu(x1), -lay.to_dbu(y1)))
    cell.transform(moved)

    found, _ = area.elements(design)[element]
    ports = []
    pins = source.layer(*kit.PIN[kit.MET2])
    labels = source.layer(*kit.LABEL[kit.MET2])
    boxes = [shape.box for shape in top.shapes(pins).each() if shape.is_box()]
    for shape in top.shapes(labels).each():
        if not shape.is_text():
            continue
        point = shape.text.trans.disp
        box = next((box for box in boxes if box.contains(point)), None)
        if box is None:
            raise lay.LayoutError(f"{name}: label {shape.text.string} lies on no metal 2 pin")
        net = found.nets.get(shape.text.string)
        if net is None:
            raise lay.LayoutError(f"{name}: pin {shape.text.string} is no port of {element}")
        # the via stack stands past the pin's end, clear of the tracks under it
        x = lay.snap(box.center().x * lay.DBU - x1)
        y = lay.snap(box.center().y * lay.DBU - y1)
        outward = 1 if y > (y2 - y1) / 2 else -1
        half = box.width() * lay.DBU / 2
        end = lay.snap(y + outward * PIN_REACH)
        lay.rect(cell, kit.MET2, x - half, min(y, end), x + half, max(y, end))
        ports.append(Port(net, x, end))

    # the block labels its own pins, so the primitive's labels go
    layer = layout.layer(*kit.LABEL[kit.MET2])
    for inner in cell.each_child_cell():
        layout.cell(inner).shapes(layer).clear()
    cell.shapes(layer).clear()
    return Built(cell, lay.snap(x2 - x1), lay.snap(y2 - y1), ports, [], (element,))


def quad_cell(layout, design, out_dir):
    gds, _ = TranslinearQuad(block.quad_params(design)).build(out_dir, "translinear_quad")
    return imported(layout, gds, "translinear_quad", "x1", design)


def array_cell(layout, design, out_dir):
    gds, _ = TrimDac(block.array_params(design)).build(out_dir, "trim_dac")
    return imported(layout, gds, "trim_dac", "x2", design)


def builders():
    from . import groups, passives
    return {
        "quad":               quad_cell,
        "output array":       array_cell,
        "substrate nfets":    groups.substrate_cell,
        "bias pfets":         groups.bias_cell,
        "start-up stack":     groups.stack_cell,
        "shared deep n-well": groups.well_cell,
        "C1": lambda layout, design, out: passives.capacitor_cell(layout, design, "C1", out),
        "C2": lambda layout, design, out: passives.capacitor_cell(layout, design, "C2", out),
        "C3": lambda layout, design, out: passives.capacitor_cell(layout, design, "C3", out),
        "R1": lambda layout, design, out: passives.resistor_cell(layout, design, "R1", out),
        "R2": lambda layout, design, out: passives.resistor_cell(layout, design, "R2", out),
    }


# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------

def ports_near(placed, made, others):
    """Ports of other cells within FACING um above or below a cell that blocks metal 4,
    and SIDE um beside it."""
    x1, x2 = placed.x - SIDE, placed.x + made.width + SIDE
    y1, y2 = placed.y - FACING, placed.y + made.height + FACING
    return sum(1 for _, x, y in others if x1 <= x <= x2 and y1 <= y <= y2)


def blocked(plan, built):
    """Ports that a cell with metal 4 of its own stands over, counted over the plan."""
    points = []
    for placed in plan.placed:
        made = built[placed.cell.name]
        for port in made.ports:
            y = made.height - port.y if placed.flipped else port.y
            points.append((placed.cell.name, placed.x + port.x, placed.y + y))
    count = 0
    for placed in plan.placed:
        made = built[placed.cell.name]
        if made.top_metal:
            others = [point for point in points if point[0] != placed.cell.name]
            count += ports_near(placed, made, others)
    return count


def reordered(rows, built):
    """Stacks of each row in the order that keeps metal 4 cells off the pin edges of
    their neighbours, then the least outline."""
    rows = [list(row) for row in rows]
    for index, row in enumerate(rows):
        if len(row) > ORDER_LIMIT:
            continue
        best = None
        for order in itertools.permutations(range(len(row))):
            trial = rows[:index] + [[row[k] for k in order]] + rows[index + 1:]
            plan = floorplan.place(trial)
            key = (blocked(plan, built), plan.area, order)
            if best is None or key < best[0]:
                best = (key, [row[k] for k in order])
        rows[index] = best[1]
    return floorplan.place(rows)


def drawn_plan(plan, built):
    """The predicted plan placed again with every cell at its drawn size."""
    rows = []
    for row in plan.rows:
        stacks = []
        for stack in row.stacks:
            entries = []
            for placed in stack:
                cell = placed.cell
                made = built[cell.name]
                entries.append((floorplan.Cell(cell.name, made.width, made.height, cell.well,
                                               cell.nets, cell.members, cell.pins, cell.shape),
                                placed.flipped))
            stacks.append(entries)
        rows.append(stacks)
    return reordered(rows, built)


def instance(top, made, placed):
    """Insert a cell at its place; return its ports in block um."""
    x, y = placed.x, placed.y
    if placed.flipped:
        trans = db.Trans(db.Trans.M0, db.Vector(lay.to_dbu(x), lay.to_dbu(y + made.height)))
    else:
        trans = db.Trans(db.Vector(lay.to_dbu(x), lay.to_dbu(y)))
    top.insert(db.CellInstArray(made.cell.cell_index(), trans))

    def moved(px, py):
        return lay.snap(x + px), lay.snap(y + (made.height - py if placed.flipped else py))

    # a pad grows towards the nearer edge of its cell
    outward = 1 if placed.flipped else -1
    ports = [(port.net, *moved(port.x, port.y),
              outward * (1 if port.y < made.height / 2 else -1)) for port in made.ports]
    shapes = []
    for x1, y1, x2, y2, net in made.top_metal:
        (a, b), (c, d) = moved(x1, y1), moved(x2, y2)
        shapes.append((min(a, c), min(b, d), max(a, c), max(b, d), net))
    return ports, shapes


def inner_nets(plan, design):
    """Nets that join elements of one cell only, which the cell wires itself."""
    found = area.elements(design)
    cells = {}
    for placed in plan.placed:
        for member in placed.cell.members:
            for net in found[member][0].nets.values():
                cells.setdefault(net, set()).add(placed.cell.name)
    return {net for net, names in cells.items() if len(names) == 1} - set(PINS)


def plate_starts(metal4, ports):
    """The centre of each metal 4 plate whose net no via stack reaches there."""
    starts = []
    for x1, y1, x2, y2, net in metal4:
        inside = [port for port in ports
                  if port[0] == net and x1 <= port[1] <= x2 and y1 <= port[2] <= y2]
        if not inside:
            starts.append((net, lay.snap((x1 + x2) / 2), lay.snap((y1 + y2) / 2)))
    return starts


def pin_edges(ports, width):
    """The side each pin's bus leaves by, the one nearer its ports."""
    edges = {}
    for net in PINS:
        xs = [port[1] for port in ports if port[0] == net]
        if not xs:
            raise lay.LayoutError(f"pin {net} reaches no port of any cell")
        edges[net] = "left" if sum(xs) / len(xs) < width / 2 else "right"
    return edges


# -----------------------------------------------------------------------------
# Block
# -----------------------------------------------------------------------------

def build(design, out_dir, only=None):
    out_dir = Path(out_dir)
    layout = lay.new_layout()
    top = layout.create_cell(NAME)
    plan = area.block_plan(design)
    makers = builders() if only is None else only

    built = {}
    for placed in plan.placed:
        name = placed.cell.name
        if name not in makers:
            raise lay.LayoutError(f"no drawing for cell '{name}' of the floorplan")
        built[name] = makers[name](layout, design, out_dir / "block")
    placed_plan = drawn_plan(plan, built)

    ports, metal4 = [], []
    for placed in placed_plan.placed:
        found, shapes = instance(top, built[placed.cell.name], placed)
        ports += found
        metal4 += shapes

    inner = inner_nets(placed_plan, design)
    ports = [port for port in ports if port[0] not in inner]
    outline = (0.0, 0.0, placed_plan.width, placed_plan.height)
    edges = pin_edges(ports, placed_plan.width)
    plates = plate_starts(metal4, ports)
    buses, fans = router.route(ports, outline, metal4, edges, plates)
    router.draw(top, ports, buses, fans, metal4)

    # inner nets that the benches probe carry their names, which an extraction keeps
    for net in PROBED:
        bus = buses[net]
        text = db.Text(net, db.Trans(db.Point(lay.to_dbu((bus.x1 + bus.x2) / 2), lay.to_dbu(bus.y))))
        top.shapes(layout.layer(*kit.LABEL[kit.MET5])).insert(text)

    for net in PINS:
        bus = buses[net]
        x = bus.x1 if edges[net] == "left" else bus.x2 - PIN_SIZE
        lay.pin(top, kit.MET5, net, x, bus.y - PIN_SIZE / 2, x + PIN_SIZE, bus.y + PIN_SIZE / 2)

    gds = out_dir / "gds" / f"{NAME}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    return gds, placed_plan, buses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ensemble_loops.muldiv.layout.block",
                                     description="Write the multiplier/divider's GDS.")
    parser.add_argument("--out", default="build", help="build folder (default: build)")
    args = parser.parse_args(argv)
    try:
        gds, plan, _ = build(block.block_design(), args.out)
    except (lay.LayoutError, router.RouteError) as error:
        print(f"{NAME}: {error}", file=sys.stderr)
        return 1
    print(f"{NAME}: wrote {gds}, {plan.width:.2f} um by {plan.height:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
