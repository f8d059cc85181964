# -----------------------------------------------------------------------------
# layout.py   klayout.db drawing helpers in microns
# -----------------------------------------------------------------------------

import math
from pathlib import Path

import klayout.db as db

from . import kit

DBU = 0.001


class LayoutError(RuntimeError):
    pass


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def to_dbu(value):
    return int(round(value / DBU))


def snap(value):
    return round(round(value / kit.GRID) * kit.GRID, 6)


def layer(layout, pair):
    return layout.layer(pair[0], pair[1])


def um_box(x1, y1, x2, y2):
    return db.Box(to_dbu(min(x1, x2)), to_dbu(min(y1, y2)),
                  to_dbu(max(x1, x2)), to_dbu(max(y1, y2)))


def rect(cell, pair, x1, y1, x2, y2):
    layout = cell.layout()
    cell.shapes(layer(layout, pair)).insert(um_box(x1, y1, x2, y2))


def ring(cell, pair, x1, y1, x2, y2, width):
    """Closed ring whose outer edge is the given box."""
    outer = db.Region(um_box(x1, y1, x2, y2))
    inner = db.Region(um_box(x1 + width, y1 + width, x2 - width, y2 - width))
    cell.shapes(layer(cell.layout(), pair)).insert(outer - inner)


def cut_row(cell, pair, x1, y1, x2, y2, size, pitch):
    """Square cuts centred in a strip, along its longer side."""
    length = max(x2 - x1, y2 - y1)
    count = int(math.floor((length - size) / pitch + 1e-9)) + 1
    if count < 1 or min(x2 - x1, y2 - y1) < size - 1e-9:
        raise LayoutError(f"no room for a {size} um cut in ({x1}, {y1}, {x2}, {y2})")
    span = (count - 1) * pitch + size
    horizontal = (x2 - x1) >= (y2 - y1)
    for index in range(count):
        if horizontal:
            cx = snap(x1 + (length - span) / 2 + index * pitch)
            cy = snap((y1 + y2 - size) / 2)
        else:
            cx = snap((x1 + x2 - size) / 2)
            cy = snap(y1 + (length - span) / 2 + index * pitch)
        rect(cell, pair, cx, cy, cx + size, cy + size)
    return count


def cut_ring(cell, pair, x1, y1, x2, y2, width, size, pitch):
    """Cuts along the centre line of a ring of the given outer box and width."""
    inset = (width - size) / 2
    clear = width + pitch - size
    count = 0
    count += cut_row(cell, pair, x1 + inset, y1 + inset, x2 - inset, y1 + width - inset, size, pitch)
    count += cut_row(cell, pair, x1 + inset, y2 - width + inset, x2 - inset, y2 - inset, size, pitch)
    count += cut_row(cell, pair, x1 + inset, y1 + clear, x1 + width - inset, y2 - clear, size, pitch)
    count += cut_row(cell, pair, x2 - width + inset, y1 + clear, x2 - inset, y2 - clear, size, pitch)
    return count


def via(cell, x, y, cut, size, lower, upper, pad=0.4):
    """One cut centred at (x, y) with square pads on the two metals it joins."""
    half = pad / 2
    for metal in (lower, upper):
        rect(cell, metal, x - half, y - half, x + half, y + half)
    rect(cell, cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(cell, x, y, pad=0.4):
    via(cell, x, y, kit.VIA1, kit.VIA1_SIZE, kit.MET1, kit.MET2, pad)


def via2(cell, x, y, pad=0.4):
    via(cell, x, y, kit.VIA2, kit.VIA2_SIZE, kit.MET2, kit.MET3, pad)


def tap_ring(cell, implant, x1, y1, x2, y2):
    """Tap ring with its implant, local interconnect, metal 1 and contacts."""
    width, grow = kit.TAP_WIDTH, kit.IMPLANT_OVER_TAP
    ring(cell, kit.TAP, x1, y1, x2, y2, width)
    ring(cell, implant, x1 - grow, y1 - grow, x2 + grow, y2 + grow, width + 2 * grow)
    for metal, cut in ((kit.LI, kit.LICON), (kit.MET1, kit.MCON)):
        ring(cell, metal, x1, y1, x2, y2, width)
        cut_ring(cell, cut, x1, y1, x2, y2, width, kit.CONTACT, kit.CUT_PITCH)


def pin(cell, pair, name, x1, y1, x2, y2):
    """Pin shape and label on a routing layer, in the given cell."""
    layout = cell.layout()
    rect(cell, kit.PIN[pair], x1, y1, x2, y2)
    text = db.Text(name, db.Trans(db.Point(to_dbu((x1 + x2) / 2), to_dbu((y1 + y2) / 2))))
    cell.shapes(layer(layout, kit.LABEL[pair])).insert(text)


def import_gds(layout, path, name):
    """Read a GDS and return a flat copy of its top cell named name."""
    source = db.Layout()
    source.read(str(path))
    tops = source.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path} has {len(tops)} top cells, one expected")
    top = tops[0]
    top.flatten(True)
    cell = layout.create_cell(name)
    cell.copy_shapes(top)
    return cell


def write_views(layout, text, out_dir, name):
    """Write build/gds/NAME.gds and build/spice/NAME.spice; return both paths."""
    gds = Path(out_dir) / "gds" / f"{name}.gds"
    spice = Path(out_dir) / "spice" / f"{name}.spice"
    gds.parent.mkdir(parents=True, exist_ok=True)
    spice.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    spice.write_text(text)
    return gds, spice


def region(cell, pair):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layer(layout, pair))).merged()


def bbox_um(cell):
    box = cell.bbox()
    return (box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU)
