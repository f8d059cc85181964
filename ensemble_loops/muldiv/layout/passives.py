# -----------------------------------------------------------------------------
# passives.py   MIM capacitor and xhigh_po resistor cells
# -----------------------------------------------------------------------------

import re
from pathlib import Path

import klayout.db as db

from ...flow import kit
from ...flow import layout as lay
from ...flow import netlist
from ...flow.magic import MagicError, draw_device
from ..sizing import area
from ..sizing.shapes import RES_GRID
from .built import PORT_SPACE, Built, Port

MIM   = "sky130_fd_pr__cap_mim_m3_1"
XHIGH = "sky130_fd_pr__res_xhigh_po_0p35"

KINDS    = {"cap": "MIM capacitor", "res": "xhigh_po resistor"}
PINS     = {"cap": ("c0", "c1"), "res": ("M", "P", "B")}    # order of the kit's symbols

LANDING    = 0.40    # metal 2 landing of a port
STACK_PAD  = 0.40    # metal 2 to metal 4 pads of the block's via stack
STUB       = 2.00    # metal 4 stubs of the check view
STUB_WIDTH = 0.30

SHAPE = re.compile(r"(\d+) fingers? of ([0-9.]+) um")


# -----------------------------------------------------------------------------
# Schematic elements
# -----------------------------------------------------------------------------

def element_of(design, name, kind):
    """The schematic element of a passive cell, checked for its kind."""
    found = area.elements(design)
    if name not in found or found[name][0].kind != kind:
        raise lay.LayoutError(f"the muldiv schematic has no {KINDS[kind]} named '{name}'")
    element, count = found[name]
    if count != 1:
        raise lay.LayoutError(f"{name} is an array of {count}, and a passive cell draws one")
    return element


def kind_of(design, name):
    found = area.elements(design)
    if name not in found or found[name][0].kind not in KINDS:
        raise lay.LayoutError(f"the muldiv schematic has no passive element named '{name}'")
    return found[name][0].kind


def cell_name(kind, name):
    return f"{kind}_{name}"


def element_line(name, element):
    nets = " ".join(element.nets[pin] for pin in PINS[element.kind])
    attrs = element.attrs
    if element.kind == "cap":
        return f"X{name} {nets} {MIM} W={attrs['W']} L={attrs['L']} m={attrs['MF']}"
    return f"X{name} {nets} {XHIGH} L={attrs['L']} mult={attrs['mult']} m={attrs['mult']}"


def subckt_text(design, name):
    """SPICE subcircuit of one passive cell, its ports the nets of the drawn ends.

    The resistor's body is the substrate under it, so the body net is a port only
    where it is also an end of the resistor.
    """
    kind = kind_of(design, name)
    element = element_of(design, name, kind)
    ends = PINS[kind][:2]
    ports = list(dict.fromkeys(element.nets[pin] for pin in ends))
    return netlist.subckt(cell_name(kind, name), ports, [element_line(name, element)])


# -----------------------------------------------------------------------------
# Generated devices
# -----------------------------------------------------------------------------

def text(value):
    return f"{value:g}".replace(".", "p")


def generated(layout, device, variant, params, out_dir):
    """A device cell drawn by Magic's generator, shared by every cell of the same size."""
    cell = layout.cell(variant)
    if cell is None:
        gds = draw_device(device, variant, params, Path(out_dir) / "magic" / variant)
        cell = lay.import_gds(layout, gds, variant)
    return cell


def new_cell(layout, name, device):
    """A cell holding the device with its bbox corner at the origin."""
    if layout.cell(name) is not None:
        raise lay.LayoutError(f"cell {name} is already in the layout")
    cell = layout.create_cell(name)
    box = device.bbox()
    cell.insert(db.CellInstArray(device.cell_index(),
                                 db.Trans(db.Vector(-box.left, -box.bottom))))
    return cell


def um(box):
    return (box.left * lay.DBU, box.bottom * lay.DBU, box.right * lay.DBU, box.top * lay.DBU)


def boxes(cell, pair):
    return [polygon.bbox() for polygon in lay.region(cell, pair).each()]


def finish(cell, ports, top_metal, name):
    x1, y1, x2, y2 = lay.bbox_um(cell)
    if abs(x1) > 1e-9 or abs(y1) > 1e-9:
        raise lay.LayoutError(f"{cell.name}: outline starts at ({x1:g}, {y1:g}), not the origin")
    return Built(cell, lay.snap(x2), lay.snap(y2), ports, top_metal, (name,))


# -----------------------------------------------------------------------------
# MIM capacitor
# -----------------------------------------------------------------------------

def capacitor_cell(layout, design, name, out_dir):
    """Cell cap_NAME: one cap_mim_m3_1 from Magic's generator, sized by the schematic.

    The top plate (capm) is contacted by the generator's via3 array to a metal 4
    plate, listed first in top_metal. The bottom plate is metal 3, and its contact
    strip beside the capm carries the generator's column of via3 to a metal 4 strip,
    listed second in top_metal. The bottom-plate port stands on one of those via3
    cuts, with a metal 2 landing under it. The block's via2, metal 3 pad, via3 and
    metal 4 pad dropped there merge with the plate and the strip, which are the
    same net, and the via3 coincides with the generator's own cut.
    """
    element = element_of(design, name, "cap")
    w, l = float(element.attrs["W"]), float(element.attrs["L"])
    variant = f"mim_w{text(w)}_l{text(l)}"
    device = generated(layout, MIM, variant, {"w": w, "l": l, "nx": 1}, out_dir)
    cell = new_cell(layout, cell_name("cap", name), device)

    # plates
    capm = boxes(cell, kit.CAPM)
    bottom = boxes(cell, kit.MET3)
    if len(capm) != 1 or len(bottom) != 1:
        raise lay.LayoutError(f"{variant}: expected one capm and one metal 3 plate, found "
                              f"{len(capm)} and {len(bottom)}")
    capm, bottom = capm[0], bottom[0]
    metal4 = boxes(cell, kit.MET4)
    plate = [box for box in metal4 if box.overlaps(capm)]
    strip = [box for box in metal4 if not box.overlaps(capm)]
    if len(plate) != 1 or len(strip) != 1:
        raise lay.LayoutError(f"{variant}: expected a metal 4 top plate and one metal 4 "
                              f"strip on the bottom plate")
    plate, strip = plate[0], strip[0]

    # bottom-plate port on the strip's middle cut
    cuts = [cut for cut in boxes(cell, kit.VIA3) if strip.contains(cut.center())]
    if not cuts:
        raise lay.LayoutError(f"{variant}: no via3 on the bottom plate's contact strip")
    middle = (strip.bottom + strip.top) / 2
    cut = min(cuts, key=lambda cut: (abs(cut.center().y - middle), cut.center().y))
    x, y = lay.snap(cut.center().x * lay.DBU), lay.snap(cut.center().y * lay.DBU)
    pad = lay.um_box(x - STACK_PAD / 2, y - STACK_PAD / 2, x + STACK_PAD / 2, y + STACK_PAD / 2)
    if not (strip.contains(pad.p1) and strip.contains(pad.p2) and bottom.contains(pad.p1)
            and bottom.contains(pad.p2)):
        raise lay.LayoutError(f"{variant}: a {STACK_PAD:g} um pad at ({x:g}, {y:g}) leaves "
                              f"the bottom plate's strip")
    half = LANDING / 2
    lay.rect(cell, kit.MET2, x - half, y - half, x + half, y + half)

    top, low = element.nets["c0"], element.nets["c1"]
    return finish(cell, [Port(low, x, y)],
                  [(*um(plate), top), (*um(strip), low)], name)


# -----------------------------------------------------------------------------
# xhigh_po resistor
# -----------------------------------------------------------------------------

def fold(design, name, plan=None):
    """Fingers and body length of each (um), from the shape the floorplan chose."""
    element = element_of(design, name, "res")
    plan = area.block_plan(design) if plan is None else plan
    chosen = next((cell for cell in plan.cells if name in cell.members), None)
    if chosen is None:
        raise lay.LayoutError(f"no cell of the floorplan holds {name}")
    match = SHAPE.fullmatch(chosen.shape)
    if match is None:
        raise lay.LayoutError(f"{name}: shape '{chosen.shape}' is not 'N fingers of L um'")
    fingers, body = int(match[1]), float(match[2])
    length = float(element.attrs["L"])
    if fingers < 1 or abs(fingers * body - length) > fingers * RES_GRID + 1e-9:
        raise lay.LayoutError(f"{name}: {fingers} fingers of {body:g} um do not make "
                              f"L = {length:g} um")
    return fingers, body


def too_close(first, second):
    return (abs(first.x - second.x) < PORT_SPACE - 1e-9
            and abs(first.y - second.y) < PORT_SPACE - 1e-9)


def resistor_cell(layout, design, name, out_dir, plan=None):
    """Cell res_NAME: straight xhigh_po fingers from the generator's nx array, in series.

    The fingers are separate devices, joined head to head in metal 1, alternately
    at the top and at the bottom, so no bend is drawn. No tap is drawn, and the
    body is the p-substrate under the cell.
    """
    element = element_of(design, name, "res")
    fingers, body = fold(design, name, plan)
    variant = f"xhigh_l{text(body)}_nx{fingers}"
    params = {"w": design.res_width, "l": body, "m": 1, "nx": fingers, "snake": 0,
              "guard": 0, "full_metal": 1}
    device = generated(layout, XHIGH, variant, params, out_dir)
    cell = new_cell(layout, cell_name("res", name), device)

    # contact heads of each finger, bottom then top
    bodies = sorted(boxes(cell, kit.POLY), key=lambda box: box.left)
    metal1 = boxes(cell, kit.MET1)
    if len(bodies) != fingers or len(metal1) != 2 * fingers:
        raise lay.LayoutError(f"{variant}: expected {fingers} poly fingers and "
                              f"{2 * fingers} metal 1 heads, found {len(bodies)} and {len(metal1)}")
    heads = []
    for poly in bodies:
        ends = sorted((box for box in metal1 if poly.left <= box.center().x <= poly.right),
                      key=lambda box: box.bottom)
        if len(ends) != 2:
            raise lay.LayoutError(f"{variant}: a finger without two metal 1 heads")
        heads.append(ends)

    # series joins
    for index in range(fingers - 1):
        end = (index + 1) % 2
        first, second = heads[index][end], heads[index + 1][end]
        lay.rect(cell, kit.MET1, *um(first + second))

    # ports at the free ends
    free = [(element.nets["M"], heads[0][0]), (element.nets["P"], heads[-1][fingers % 2])]
    ports = []
    for net, head in free:
        x = lay.snap((head.left + head.right) / 2 * lay.DBU)
        y = lay.snap((head.bottom + head.top) / 2 * lay.DBU)
        lay.via1(cell, x, y, LANDING)
        ports.append(Port(net, x, y))
    if too_close(*ports):
        raise lay.LayoutError(f"{name}: ports closer than {PORT_SPACE:g} um")
    return finish(cell, ports, [], name)


# -----------------------------------------------------------------------------
# Check views
# -----------------------------------------------------------------------------

def passive_cell(layout, design, name, out_dir):
    if kind_of(design, name) == "cap":
        return capacitor_cell(layout, design, name, out_dir)
    return resistor_cell(layout, design, name, out_dir)


def write_views(design, name, out_dir):
    """GDS and SPICE of one cell alone, as signoff reads them.

    Every port is labelled on metal 2 and a top plate on metal 4. A capacitor
    also gets the block's via stack on its bottom-plate port and a metal 4 stub
    out of that port and out of the top plate, so that its DRC covers the wiring
    that the block adds.
    """
    layout = lay.new_layout()
    built = passive_cell(layout, design, name, Path(out_dir))
    cell = built.cell
    labels = {pair: lay.layer(layout, kit.LABEL[pair]) for pair in (kit.MET2, kit.MET4)}

    def label(pair, net, x, y):
        point = db.Point(lay.to_dbu(x), lay.to_dbu(y))
        cell.shapes(labels[pair]).insert(db.Text(net, db.Trans(point)))

    for port in built.ports:
        label(kit.MET2, port.net, port.x, port.y)
    if built.top_metal:
        half = STUB_WIDTH / 2
        for port in built.ports:
            lay.via(cell, port.x, port.y, kit.VIA2, kit.VIA2_SIZE, kit.MET2, kit.MET3, STACK_PAD)
            lay.via(cell, port.x, port.y, kit.VIA3, kit.VIA2_SIZE, kit.MET3, kit.MET4, STACK_PAD)
            lay.rect(cell, kit.MET4, port.x, port.y - half, port.x + STUB, port.y + half)
        x1, y1, x2, y2, net = built.top_metal[0]
        middle = lay.snap((y1 + y2) / 2)
        lay.rect(cell, kit.MET4, x1 - STUB, middle - half, x1 + STUB_WIDTH, middle + half)
        label(kit.MET4, net, (x1 + x2) / 2, middle)
    return lay.write_views(layout, subckt_text(design, name), out_dir, cell.name)


def main(argv=None):
    import argparse
    import sys
    from .. import design as block

    parser = argparse.ArgumentParser(prog="python3 -m ensemble_loops.muldiv.layout.passives",
                                     description="Write the block's passive cells alone.")
    parser.add_argument("names", nargs="+", help="elements, such as C1 or R1")
    parser.add_argument("--out", default="build", help="build folder (default: build)")
    args = parser.parse_args(argv)
    design = block.block_design()
    for name in args.names:
        try:
            gds, spice = write_views(design, name, args.out)
        except (lay.LayoutError, MagicError) as error:
            print(f"passives: {error}", file=sys.stderr)
            return 1
        print(f"passives: wrote {gds} and {spice}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
