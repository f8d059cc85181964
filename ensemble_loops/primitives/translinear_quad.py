# -----------------------------------------------------------------------------
# translinear_quad.py   Gradient-cancelling translinear quad
# -----------------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as db

from ..flow import device as dev
from ..flow import kit
from ..flow import layout as lay
from ..flow import netlist
from ..flow.params import Field, ParameterError, load
from ..flow.placement import DUMMY, PlacementError, gradient_residue, parse_order, place
from .guard_ring import (OUTER, PTAP_IN, PTAP_OUT, STRIP, STRIP_NTAP_IN, TAP_WIDTH, GuardRing,
                         check_reach)

DEVICES = ("A", "B", "C", "OUT")

# A and B enter ln G of the loop with one sign, C and OUT with the other
PLUS  = ("A", "B")
MINUS = ("C", "OUT")

UNITS = (2, 16)       # per device

# Each finger carries a source bar and a drain bar in metal 2, so a finger
# narrower than this leaves no room between them.
MIN_FINGER_W = 1.5

# Magic's generator draws W and L on a 10 nm grid and rounds an odd multiple
# of 5 nm up, so only the coarser grid keeps the netlist equal to the layout.
DEVICE_GRID = 0.01

FINGERS = Field(int, low=kit.NFET_5V_RANGE["fingers"][0], high=kit.NFET_5V_RANGE["fingers"][1])

SCHEMA = {
    "l":             Field(float, low=kit.NFET_5V_RANGE["l"][0], high=kit.NFET_5V_RANGE["l"][1],
                           grid=DEVICE_GRID),
    "finger_w":      Field(float, low=max(MIN_FINGER_W, kit.NFET_5V_RANGE["w"][0]),
                           high=kit.NFET_5V_RANGE["w"][1], grid=DEVICE_GRID),
    "fingers_a":     FINGERS,
    "fingers_b":     FINGERS,
    "fingers_c":     FINGERS,
    "fingers_out":   FINGERS,
    "order":         Field(list, low=1, high=16, item=Field(str)),
    "dummy_fingers": FINGERS,
}

# -----------------------------------------------------------------------------
# Routing dimensions (um)
# -----------------------------------------------------------------------------

WIRE        = 0.40     # metal 2 stubs and metal 3 tracks
TRACK_PITCH = 0.80
BAR_INSET   = 0.35     # source and drain bar centres from the diffusion edge
GATE_BAR    = 0.50     # height of the joined gate contacts
LEFT_ROOM   = 0.50     # clear box beyond the device for the gate via
TOP_ROOM    = 0.30
TRACK_ROOM  = 0.40     # p+ tap ring to the first metal 3 track above it
EDGE_GAP    = 1.00     # last ring to the first column line
SUB_GAP     = 1.00     # outermost metal or well to the substrate tap
HVI_MARGIN  = 0.30     # high-voltage marker beyond the substrate tap
UNIT_GAP    = 0.20     # between clear boxes in one ring, for hvntm.2


def clear_box(device_width, device_height):
    """A unit's clear box around its device, with room for the gate via."""
    return lay.snap(device_width + LEFT_ROOM), lay.snap(device_height + TOP_ROOM)


def net_names():
    names = []
    for name in DEVICES:
        names += [f"D_{name}", f"G_{name}", f"S_{name}"]
    return names + ["VDD", "VSS"]


def finger_key(name):
    return "dummy_fingers" if name == DUMMY else f"fingers_{name.lower()}"


@dataclass
class Plan:
    """Every position of the cell, from the parameters alone (um)."""

    rings: list
    tracks: dict          # (row, net) -> y
    columns: dict         # net -> x
    array_top: float
    substrate: tuple      # outer box of the substrate tap ring

    @property
    def slots(self):
        return [slot for ring in self.rings for slot in ring.slots]

    @property
    def holes(self):
        """The p-well hole of every ring in the shared deep n-well, as (x, y, width, height)."""
        return [(x1, y1, lay.snap(x2 - x1), lay.snap(y2 - y1))
                for x1, y1, x2, y2 in (ring.box for ring in self.rings)]

    @property
    def bbox(self):
        x1, y1, x2, y2 = self.substrate
        return (x1 - HVI_MARGIN, y1 - HVI_MARGIN, x2 + HVI_MARGIN, y2 + HVI_MARGIN)


class TranslinearQuad:
    """Four nfet_g5v0d10v5 loop devices in rows of p-well holes in one deep n-well."""

    def __init__(self, params):
        self.params = dict(params)
        try:
            self.rows = parse_order(self.params["order"], DEVICES, *UNITS)
        except PlacementError as error:
            raise ParameterError("translinear_quad.order", str(error))
        self.plan = self._plan()

        for ring in self.plan.rings:
            x1, y1, x2, y2 = ring.box
            widest = max(ring.slots, key=lambda slot: slot.width)
            key = "finger_w" if y2 - y1 <= x2 - x1 else finger_key(widest.name)
            check_reach(f"translinear_quad.{key}", lay.snap(x2 - x1), lay.snap(y2 - y1),
                        what=f"clear box of the {ring.owner} ring in row {ring.row + 1}")

        dx, dy = gradient_residue(self.plan.slots, PLUS, MINUS)
        if max(abs(dx), abs(dy)) > 1e-6:
            raise ParameterError("translinear_quad.order",
                                 f"the centroid sum of A and B differs from that of C and OUT by "
                                 f"{dx:.3f} um in x and {dy:.3f} um in y, so a linear gradient "
                                 f"does not cancel in the loop")

    @classmethod
    def from_file(cls, path):
        return cls(load(path, "translinear_quad", SCHEMA))

    def fingers(self, name):
        return self.params[finger_key(name)]

    def units(self, name):
        return sum(row.count(name) for row in self.rows)

    def total_w(self, name):
        """Total W of one loop device (um)."""
        return self.units(name) * self.fingers(name) * self.params["finger_w"]

    def size(self):
        """Width and height of the cell (um), predicted without drawing it."""
        x1, y1, x2, y2 = self.plan.bbox
        return lay.snap(x2 - x1), lay.snap(y2 - y1)

    # -------------------------------------------------------------------------
    # Placement
    # -------------------------------------------------------------------------

    def _outline(self, name):
        return dev.outline(self.params["finger_w"], self.params["l"], self.fingers(name))

    def _plan(self):
        widths = {name: clear_box(*self._outline(name))[0] for name in DEVICES + (DUMMY,)}
        height = clear_box(*self._outline(DUMMY))[1]
        y_source = kit.NFET_5V_EDGE + BAR_INSET
        row_nets = [[net for net in net_names() if net == "VDD" or net.split("_")[-1] in names]
                    for names in self.rows]
        most_tracks = max(len(nets) for nets in row_nets)

        # row pitch: the n-well strip between holes, or room for the tracks above a row
        track_base = height + PTAP_OUT + TRACK_ROOM
        pitch_wells = height + STRIP
        pitch_tracks = (track_base + (most_tracks - 1) * TRACK_PITCH + WIRE / 2
                        + 0.3 + (y_source - WIRE / 2))
        pitch = lay.snap(max(pitch_wells, pitch_tracks) + kit.GRID)
        rings = place(self.rows, widths, height, UNIT_GAP, STRIP, pitch)

        tracks = {}
        for row, nets in enumerate(row_nets):
            y = lay.snap((len(self.rows) - 1 - row) * pitch)
            for k, net in enumerate(nets):
                tracks[(row, net)] = lay.snap(y + track_base + k * TRACK_PITCH)

        # column lines at the right, one per net
        row_right = max(ring.box[2] for ring in rings) + OUTER
        columns = {net: lay.snap(row_right + EDGE_GAP + WIRE / 2 + k * TRACK_PITCH)
                   for k, net in enumerate(net_names())}
        array_top = lay.snap(max(tracks.values()) + 1.0)
        substrate = (lay.snap(-OUTER - SUB_GAP - TAP_WIDTH), lay.snap(-OUTER - SUB_GAP - TAP_WIDTH),
                     lay.snap(columns["VSS"] + WIRE / 2 + SUB_GAP + TAP_WIDTH),
                     lay.snap(array_top + SUB_GAP + TAP_WIDTH))
        return Plan(rings, tracks, columns, array_top, substrate)

    # -------------------------------------------------------------------------
    # Netlist
    # -------------------------------------------------------------------------

    @property
    def ports(self):
        return tuple(net_names())

    def subckt(self, name="translinear_quad"):
        p = self.params
        lines, dummies = [], []
        counts = {}
        for slot in self.plan.slots:
            fingers = self.fingers(slot.name)
            w = p["finger_w"] * fingers
            source = f"S_{slot.owner}"
            if slot.name == DUMMY:
                dummies.append((source, w, fingers))
                continue
            counts[slot.name] = counts.get(slot.name, 0) + 1
            lines.append(netlist.mosfet(
                f"{slot.name}{counts[slot.name]}", f"D_{slot.name}", f"G_{slot.name}", source,
                source, kit.NFET_5V, w, p["l"], fingers))
        for index, (source, w, fingers) in enumerate(dummies):
            lines.append(netlist.mosfet(f"DUMMY{index + 1}", source, source, source, source,
                                        kit.NFET_5V, w, p["l"], fingers))

        header = [f"{name}: L = {p['l']:g} um, fingers of {p['finger_w']:g} um, "
                  f"rows {' / '.join(' '.join(names) for names in self.rows)}"]
        header += [f"W_{device} = {self.total_w(device):g} um, {self.units(device)} units "
                   f"of {self.fingers(device)} fingers" for device in DEVICES]
        header.append(f"{len(dummies)} dummies of {p['dummy_fingers']} fingers, "
                      f"every terminal on the source of the unit beside them")
        return netlist.subckt(name, self.ports, lines, header)

    # -------------------------------------------------------------------------
    # Ring cell
    # -------------------------------------------------------------------------

    def _ring_cell(self, layout, cell_name, ring, devices):
        """Devices, bars and well taps of one p-well hole, in ring coordinates.

        Returns the cell and its stubs as (role, slot index, x, y).
        """
        cell = layout.create_cell(cell_name)
        x0, y0, x2, y2 = ring.box
        width, height = lay.snap(x2 - x0), lay.snap(y2 - y0)
        half = WIRE / 2
        stubs = []
        bar_left = None

        for index, slot in enumerate(ring.slots):
            device = devices[self.fingers(slot.name)]
            dx, dy = dev.place(cell, device, lay.snap(slot.x - x0 + LEFT_ROOM), 0.0)
            strips = [lay.snap((box[0] + box[2]) / 2 + dx) for box in device.strips]
            gates = [(box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy) for box in device.gates]
            diff_y1, diff_y2 = device.diff[1] + dy, device.diff[3] + dy
            device_x1 = device.bbox[0] + dx
            y_source = lay.snap(diff_y1 + BAR_INSET)
            y_drain = lay.snap(diff_y2 - BAR_INSET)

            # gate contacts joined in metal 1, with a via left of the device
            gate_y1 = gates[0][1]
            x_gate = lay.snap(device_x1 - 0.1)
            y_gate = lay.snap(gate_y1 + GATE_BAR / 2)
            lay.rect(cell, kit.MET1, device_x1 - 0.3, gate_y1, gates[-1][2], gate_y1 + GATE_BAR)
            lay.via1(cell, x_gate, y_gate)

            if slot.name == DUMMY:
                # every strip on the source bar, and the gate strapped down to it
                for x in strips:
                    lay.via1(cell, x, y_source)
                lay.rect(cell, kit.MET2, x_gate - half, y_source - half, x_gate + half, y_gate + half)
                left = x_gate
            else:
                for x in strips[0::2]:
                    lay.via1(cell, x, y_source)
                for x in strips[1::2]:
                    lay.via1(cell, x, y_drain)
                drains = strips[1::2]
                lay.rect(cell, kit.MET2, drains[0] - half, y_drain - half, drains[-1] + half,
                         y_drain + half)
                stubs += [("D", index, drains[0], y_drain), ("G", index, x_gate, y_gate)]
                left = strips[0]
            bar_left = left if bar_left is None else min(bar_left, left)

        # one source bar across the ring to the body tap on its right
        x_body = lay.snap(width + PTAP_IN + TAP_WIDTH / 2)
        lay.via1(cell, x_body, y_source)
        lay.rect(cell, kit.MET2, bar_left - half, y_source - half, x_body + half, y_source + half)

        # n+ tap of the strips reached at the hole's top-left corner
        x_well = lay.snap(-(STRIP_NTAP_IN + TAP_WIDTH / 2))
        y_well = lay.snap(height + STRIP_NTAP_IN + TAP_WIDTH / 2)
        lay.via1(cell, x_well, y_well)
        stubs += [("S", None, x_body, y_source), ("VDD", None, x_well, y_well)]
        return cell, stubs

    # -------------------------------------------------------------------------
    # Layout
    # -------------------------------------------------------------------------

    def build(self, out_dir, name="translinear_quad"):
        p = self.params
        plan = self.plan
        layout = lay.new_layout()
        top = layout.create_cell(name)

        # one generated device per finger count, checked against its predicted outline
        devices = {}
        for fingers in sorted({self.fingers(slot.name) for slot in plan.slots}):
            device = dev.generate(layout, p["finger_w"], p["l"], fingers, out_dir)
            x1, y1, x2, y2 = device.bbox
            predicted = dev.outline(p["finger_w"], p["l"], fingers)
            if max(abs(x2 - x1 - predicted[0]), abs(y2 - y1 - predicted[1])) > 1e-6:
                raise lay.LayoutError(f"{device.cell.name}: drawn {x2 - x1:.3f} um by "
                                      f"{y2 - y1:.3f} um, predicted {predicted[0]:.3f} um by "
                                      f"{predicted[1]:.3f} um")
            devices[fingers] = device

        # rings of the same contents share one cell
        cells = {}
        stubs = []          # (net, x, y_start, y_track)
        for ring in plan.rings:
            contents = tuple((slot.name == DUMMY, self.fingers(slot.name)) for slot in ring.slots)
            if contents not in cells:
                cells[contents] = self._ring_cell(layout, f"{name}_ring{len(cells) + 1}", ring,
                                                  devices)
            cell, ring_stubs = cells[contents]
            x, y = ring.box[0], ring.box[1]
            top.insert(db.CellInstArray(cell.cell_index(),
                                        db.Trans(db.Vector(lay.to_dbu(x), lay.to_dbu(y)))))
            for role, index, sx, sy in ring_stubs:
                if role == "VDD":
                    net = "VDD"
                elif role == "S":
                    net = f"S_{ring.owner}"
                else:
                    net = f"{role}_{ring.slots[index].name}"
                stubs.append((net, x + sx, y + sy, plan.tracks[(ring.row, net)]))

        # one deep n-well under every ring, each ring a p-well hole with its own p+ tap
        GuardRing.draw_shared(top, plan.holes)

        # stubs up to the metal 3 tracks, tracks across to the column lines
        half = WIRE / 2
        for net, x, y_start, y_track in stubs:
            lay.rect(top, kit.MET2, x - half, y_start - half, x + half, y_track + half)
            lay.via2(top, x, y_track)
        for (row, net), y in plan.tracks.items():
            lay.rect(top, kit.MET3, -OUTER, y - half, plan.columns[net] + half, y + half)
            lay.via2(top, plan.columns[net], y)

        sub_x1, sub_y1, sub_x2, sub_y2 = plan.substrate
        for net, x in plan.columns.items():
            if net == "VSS":
                y_low = sub_y1 + TAP_WIDTH / 2
                lay.via1(top, x, y_low)
            else:
                y_low = min(y for (_, track_net), y in plan.tracks.items() if track_net == net)
            lay.rect(top, kit.MET2, x - half, y_low - half, x + half, plan.array_top)
            lay.pin(top, kit.MET2, net, x - half, plan.array_top - 2 * WIRE, x + half,
                    plan.array_top)

        # substrate tap and the high-voltage marker over all
        lay.tap_ring(top, kit.PSDM, *plan.substrate)
        lay.rect(top, kit.HVI, *plan.bbox)

        return lay.write_views(layout, self.subckt(name), out_dir, name)
