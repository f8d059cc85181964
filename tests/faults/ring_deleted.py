# -----------------------------------------------------------------------------
# ring_deleted.py   Deliberate test bug that deletes the tap rings
# -----------------------------------------------------------------------------

# Deliberate test bug for the ring_deleted fault. It rewrites a built GDS in
# place without its tap rings: every tap shape, and the implant, licon and mcon
# shapes that overlap a tap in the same cell. The local interconnect and
# metal 1 of the rings stay.

import sys
from pathlib import Path

import klayout.db as db

# The project folder goes first on the path because site-packages may hold an
# older copy of the package.
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from ensemble_loops.flow import kit  # noqa: E402

WITH_THE_TAP = (kit.PSDM, kit.NSDM, kit.LICON, kit.MCON)


def delete_rings(path):
    layout = db.Layout()
    layout.read(str(path))
    tap = layout.find_layer(*kit.TAP)
    if tap is None:
        raise SystemExit(f"ring_deleted: {path} has no tap layer")

    deleted = 0
    for cell in layout.each_cell():
        taps = db.Region(cell.shapes(tap))
        if taps.is_empty():
            continue
        for pair in WITH_THE_TAP:
            index = layout.find_layer(*pair)
            if index is None:
                continue
            shapes = cell.shapes(index)
            doomed = [shape for shape in shapes.each()
                      if shape.polygon is not None
                      and not (taps & db.Region(shape.polygon)).is_empty()]
            for shape in doomed:
                shapes.erase(shape)
            deleted += len(doomed)
        deleted += cell.shapes(tap).size()
        cell.shapes(tap).clear()

    if not deleted:
        raise SystemExit(f"ring_deleted: {path} has no tap shapes")
    layout.write(str(path))
    print(f"ring_deleted: {deleted} shapes deleted from {path}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 tests/faults/ring_deleted.py build/gds/CELL.gds")
    delete_rings(sys.argv[1])
