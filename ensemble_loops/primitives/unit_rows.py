# -----------------------------------------------------------------------------
# unit_rows.py   Rows of generated unit pfets in one n-well
# -----------------------------------------------------------------------------

from ..flow import device as dev
from ..flow import kit
from ..flow import layout as lay

HALF = 0.20     # half width of the metal 1 bars


def generated(layout, w, l, fingers, out_dir, model):
    """One device variant, checked against its predicted outline."""
    device = dev.generate(layout, w, l, fingers, out_dir, model=model)
    x1, y1, x2, y2 = device.bbox
    predicted = dev.outline(w, l, fingers, model)
    if max(abs(x2 - x1 - predicted[0]), abs(y2 - y1 - predicted[1])) > 1e-6:
        raise lay.LayoutError(f"{device.cell.name}: drawn {x2 - x1:.3f} um by {y2 - y1:.3f} um, "
                              f"predicted {predicted[0]:.3f} um by {predicted[1]:.3f} um")
    return device


def placed(cell, device, x, y):
    """Strip boxes, gate boxes and diffusion middle of a placed device."""
    dx, dy = dev.place(cell, device, x, y)

    def moved(box):
        return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)

    strips = [moved(box) for box in device.strips]
    gates = [moved(box) for box in device.gates]
    middle = lay.snap((device.diff[1] + device.diff[3]) / 2 + dy)
    return strips, gates, middle


def centre(box):
    return lay.snap((box[0] + box[2]) / 2), lay.snap((box[1] + box[3]) / 2)


def vdd_bar(cell, tap, y):
    """Metal 1 bar across the n-well ring at y, joined to its tap on both sides."""
    lay.rect(cell, kit.MET1, tap[0], y - HALF, tap[2], y + HALF)


def tie_strips(cell, strips, nets, bar, middle):
    """VDD strips down to the bar at y = bar, a via1 at the middle of every other strip.

    Returns (net, x) of each via, from the left.
    """
    vias = []
    for box, net in zip(strips, nets):
        x = centre(box)[0]
        if net == "VDD":
            lay.rect(cell, kit.MET1, box[0], bar, box[2], box[1])
        else:
            lay.via1(cell, x, middle)
            vias.append((net, x))
    return vias
