# -----------------------------------------------------------------------------
# unit_rows.py   Rows of generated unit pfets in one n-well
# -----------------------------------------------------------------------------

from ..flow import device as dev
from ..flow import kit
from ..flow import layout as lay
from .guard_ring import GuardRing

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


# -----------------------------------------------------------------------------
# Cascode in its own n-well ring
# -----------------------------------------------------------------------------

CASCODE_LEFT = 0.50     # clear box beyond the device, for the gate via
CASCODE_TOP  = 0.30
BAR_INSET    = 0.35     # source and drain bars from the diffusion edge
GATE_BAR     = 0.40     # joined gate contacts
GATE_REACH   = 0.15     # gate via further left, for a stub down past the source bar


def cascode(cell, device, box, wire=0.40, down=False):
    """One cascode in an n-well ring, body on its source bar.

    Returns the drain, gate and source points that a stub leaves from. With
    down set, the drain bar runs low and the source bar high, so every stub
    can leave downwards without crossing the other bar.
    """
    half = wire / 2
    dx, dy = dev.place(cell, device, lay.snap(box[0] + CASCODE_LEFT), box[1])
    strips = [lay.snap((item[0] + item[2]) / 2 + dx) for item in device.strips]
    gates = [(item[0] + dx, item[1] + dy, item[2] + dx) for item in device.gates]
    low = lay.snap(device.diff[1] + dy + BAR_INSET)
    high = lay.snap(device.diff[3] + dy - BAR_INSET)
    y_source, y_drain = (high, low) if down else (low, high)
    device_x1 = device.bbox[0] + dx

    for x in strips[0::2]:
        lay.via1(cell, x, y_source)
    for x in strips[1::2]:
        lay.via1(cell, x, y_drain)
    drains = strips[1::2]
    lay.rect(cell, kit.MET2, drains[0] - half, y_drain - half, drains[-1] + half, y_drain + half)

    # A gate stub that leaves downwards passes the end of the source bar.
    gate_y1 = gates[0][1]
    reach = GATE_REACH if down else 0.0
    x_gate, y_gate = lay.snap(device_x1 - 0.1 - reach), lay.snap(gate_y1 + GATE_BAR / 2)
    lay.rect(cell, kit.MET1, device_x1 - 0.3 - reach, gate_y1, gates[-1][2], gate_y1 + GATE_BAR)
    lay.via1(cell, x_gate, y_gate)

    # source bar to the n+ tap on the right, which ties the body
    taps = GuardRing.draw(cell, *box, "nwell")
    x_body = lay.snap(taps["B"][2] - kit.TAP_WIDTH / 2)
    lay.via1(cell, x_body, y_source)
    lay.rect(cell, kit.MET2, strips[0] - half, y_source - half, x_body + half, y_source + half)
    return {"D": (drains[0], y_drain), "G": (x_gate, y_gate), "S": (x_body, y_source)}
