# -----------------------------------------------------------------------------
# ring_deleted.py   Deliberate test bug that deletes one cell's tap rings
# -----------------------------------------------------------------------------

# Deliberate test bug for the ring_deleted fault. It rewrites a built GDS in
# place without the tap rings of one cell and of the cells under it: every tap
# shape, and the implant, licon and mcon shapes that overlap a tap in the same
# cell. The local interconnect and metal 1 of the rings stay, and so does
# every shape of the other cells.

import sys
from pathlib import Path

import klayout.db as db

# The project folder goes first on the path because site-packages may hold an
# older copy of the package.
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from ensemble_loops.flow import kit  # noqa: E402

WITH_THE_TAP = (kit.PSDM, kit.NSDM, kit.LICON, kit.MCON)

USAGE = "usage: python3 tests/faults/ring_deleted.py build/gds/TOP.gds CELL"


def refuse(message):
    raise SystemExit(f"ring_deleted: {message}")


def read(path):
    if not Path(path).is_file():
        refuse(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        refuse(f"{path}: unreadable GDS ({str(error).split(', in file:')[0]})")
    return layout


def tapped_cells(layout, name, path):
    """The named cell and the cells under it that hold tap shapes."""
    root = layout.cell(name)
    if root is None:
        refuse(f"{path} holds no cell {name}")
    tap = layout.find_layer(*kit.TAP)
    if tap is None:
        return []
    inside = {root.cell_index()} | set(root.called_cells())
    found = [layout.cell(index) for index in sorted(inside)
             if not layout.cell(index).shapes(tap).is_empty()]

    # Taps of a subcell that is also placed elsewhere would go from there too.
    for cell in found:
        if cell.cell_index() == root.cell_index():
            continue
        outside = set(cell.each_parent_cell()) - inside
        if outside:
            names = ", ".join(sorted(layout.cell(parent).name for parent in outside))
            refuse(f"cell {cell.name} under {name} is also placed in {names}")
    return found


def delete_rings(path, name):
    layout = read(path)
    cells = tapped_cells(layout, name, path)
    tap = layout.find_layer(*kit.TAP)

    deleted = taps = 0
    for cell in cells:
        region = db.Region(cell.shapes(tap))
        for pair in WITH_THE_TAP:
            index = layout.find_layer(*pair)
            if index is None:
                continue
            shapes = cell.shapes(index)
            doomed = [shape for shape in shapes.each()
                      if shape.polygon is not None
                      and not (region & db.Region(shape.polygon)).is_empty()]
            for shape in doomed:
                shapes.erase(shape)
            deleted += len(doomed)
        taps += cell.shapes(tap).size()
        cell.shapes(tap).clear()

    if not taps:
        refuse(f"cell {name} in {path} holds no tap shapes")
    layout.write(str(path))
    print(f"ring_deleted: {taps + deleted} shapes deleted from {name} in {path}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        refuse(USAGE)
    delete_rings(*sys.argv[1:])
