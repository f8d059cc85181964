# -----------------------------------------------------------------------------
# translinear_quad.py   Common-centroid translinear quad
# -----------------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as db

from ..flow import device as dev
from ..flow import kit
from ..flow import layout as lay
from ..flow import netlist
from ..flow.params import Field, ParameterError, load
from ..flow.placement import PlacementError, common_centroid
from .guard_ring import GuardRing, NTAP_IN, OUTER, PTAP_IN, TAP_WIDTH, check_reach
from .guard_ring import DNWELL_EDGE as RING_DNWELL

DEVICES = ("A", "B", "C", "OUT")

# Each finger carries a source bar and a drain bar in metal 2, so a finger
# narrower than this leaves no room between them.
MIN_FINGER_W = 1.5

SCHEMA = {
    "w":             Field(float, low=kit.NFET_5V_RANGE["w"][0], high=4000.0, grid=kit.GRID),
    "l":             Field(float, low=kit.NFET_5V_RANGE["l"][0], high=kit.NFET_5V_RANGE["l"][1],
                           grid=kit.GRID),
    "fingers":       Field(int, low=kit.NFET_5V_RANGE["fingers"][0], high=kit.NFET_5V_RANGE["fingers"][1]),
    "units":         Field(int, low=2, high=16),
    "rows":          Field(int, low=1, high=16),
    "dummy_fingers": Field(int, low=1, high=kit.NFET_5V_RANGE["fingers"][1]),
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
EDGE_GAP    = 1.00     # last ring to the first column line
SUB_GAP     = 1.00     # outermost metal or well to the substrate tap


def clear_box(device_width, device_height):
    """A unit's clear box around its device, with room for the gate via."""
    return lay.snap(device_width + LEFT_ROOM), lay.snap(device_height + TOP_ROOM)


def net_names():
    names = []
    for name in DEVICES:
        names += [f"D_{name}", f"G_{name}", f"S_{name}"]
    return names + ["VDD", "VSS"]


@dataclass
class Unit:
    """One unit cell: device, deep n-well ring and local bars (unit coordinates)."""

    cell: object
    width: float          # clear box
    height: float
    stubs: dict           # role -> (x, y) where the metal 2 stub starts


class TranslinearQuad:
    """Four nfet_g5v0d10v5 loop devices in deep n-well rings, common-centroid."""

    def __init__(self, params):
        self.params = dict(params)
        self.finger_w = self._finger_width()
        for key in ("fingers", "dummy_fingers"):
            outline = dev.outline(self.finger_w, self.params["l"], self.params[key])
            check_reach(f"translinear_quad.{key}", *clear_box(*outline), what="unit clear box")
        try:
            self.grid = common_centroid(DEVICES, self.params["units"], self.params["rows"])
        except PlacementError as error:
            key = "units" if self.params["units"] % 2 else "rows"
            raise ParameterError(f"translinear_quad.{key}", str(error))

    @classmethod
    def from_file(cls, path):
        return cls(load(path, "translinear_quad", SCHEMA))

    def _finger_width(self):
        p = self.params
        finger = p["w"] / (p["units"] * p["fingers"])
        low = max(MIN_FINGER_W, kit.NFET_5V_RANGE["w"][0])
        high = kit.NFET_5V_RANGE["w"][1]
        if not low <= finger <= high:
            raise ParameterError("translinear_quad.w",
                                 f"finger width {finger:.4g} um lies outside {low} to {high} um")
        if abs(finger - lay.snap(finger)) > 1e-9:
            raise ParameterError("translinear_quad.w",
                                 f"finger width {finger:.6g} um is off the {kit.GRID} um grid")
        return lay.snap(finger)

    # -------------------------------------------------------------------------
    # Netlist
    # -------------------------------------------------------------------------

    @property
    def ports(self):
        return tuple(net_names())

    def subckt(self, name="translinear_quad"):
        p = self.params
        lines = []
        counts = {}
        for row in self.grid:
            for device in row:
                counts[device] = counts.get(device, 0) + 1
                lines.append(netlist.mosfet(
                    f"{device}{counts[device]}", f"D_{device}", f"G_{device}", f"S_{device}",
                    f"S_{device}", kit.NFET_5V, self.finger_w * p["fingers"], p["l"], p["fingers"]))
        for index in range(2 * p["rows"]):
            lines.append(netlist.mosfet(
                f"DUMMY{index + 1}", "VSS", "VSS", "VSS", "VSS", kit.NFET_5V,
                self.finger_w * p["dummy_fingers"], p["l"], p["dummy_fingers"]))
        header = [f"{name}: W = {p['w']:g} um, L = {p['l']:g} um per device, "
                  f"{p['units']} units of {p['fingers']} fingers, {p['rows']} rows"]
        return netlist.subckt(name, self.ports, lines, header)

    # -------------------------------------------------------------------------
    # Unit cell
    # -------------------------------------------------------------------------

    def _unit(self, layout, device, name):
        cell = layout.create_cell(name)
        bx1, by1, bx2, by2 = device.bbox
        width, height = clear_box(bx2 - bx1, by2 - by1)
        dx, dy = dev.place(cell, device, LEFT_ROOM, 0.0)

        def shifted(box):
            return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)

        strips = [shifted(box) for box in device.strips]
        gates = [shifted(box) for box in device.gates]
        diff = shifted(device.diff)
        device_x1 = bx1 + dx

        # source and drain bars in metal 2
        y_source = lay.snap(diff[1] + BAR_INSET)
        y_drain = lay.snap(diff[3] - BAR_INSET)
        x_body = lay.snap(width + PTAP_IN + TAP_WIDTH / 2)
        half = WIRE / 2
        sources, drains = strips[0::2], strips[1::2]
        for box in sources:
            lay.via1(cell, lay.snap((box[0] + box[2]) / 2), y_source)
        for box in drains:
            lay.via1(cell, lay.snap((box[0] + box[2]) / 2), y_drain)
        lay.via1(cell, x_body, y_source)
        first_source = lay.snap((sources[0][0] + sources[0][2]) / 2)
        first_drain = lay.snap((drains[0][0] + drains[0][2]) / 2)
        last_drain = lay.snap((drains[-1][0] + drains[-1][2]) / 2)
        lay.rect(cell, kit.MET2, first_source - half, y_source - half, x_body + half, y_source + half)
        lay.rect(cell, kit.MET2, first_drain - half, y_drain - half, last_drain + half, y_drain + half)

        # gate contacts joined in metal 1, with a via left of the device
        gate_y1 = gates[0][1]
        x_gate = lay.snap(device_x1 - 0.1)
        lay.rect(cell, kit.MET1, device_x1 - 0.3, gate_y1, gates[-1][2], gate_y1 + GATE_BAR)
        y_gate = lay.snap(gate_y1 + GATE_BAR / 2)
        lay.via1(cell, x_gate, y_gate)

        # ring, with its n+ tap reached at the top-left corner
        GuardRing.draw(cell, 0.0, 0.0, width, height)
        x_well = lay.snap(-(NTAP_IN + TAP_WIDTH / 2))
        y_well = lay.snap(height + NTAP_IN + TAP_WIDTH / 2)
        lay.via1(cell, x_well, y_well)

        stubs = {"D": (first_drain, y_drain), "G": (x_gate, y_gate),
                 "S": (x_body, y_source), "VDD": (x_well, y_well)}
        return Unit(cell=cell, width=width, height=height, stubs=stubs), y_source

    # -------------------------------------------------------------------------
    # Layout
    # -------------------------------------------------------------------------

    def build(self, out_dir, name="translinear_quad"):
        p = self.params
        layout = lay.new_layout()
        top = layout.create_cell(name)

        unit_device = dev.generate(layout, self.finger_w, p["l"], p["fingers"], out_dir)
        dummy_device = dev.generate(layout, self.finger_w, p["l"], p["dummy_fingers"], out_dir)
        unit, y_source = self._unit(layout, unit_device, f"{name}_unit")
        dummy, _ = self._unit(layout, dummy_device, f"{name}_dummy")

        nets = net_names()
        rows = [[net for net in nets if net in ("VDD", "VSS") or net.split("_")[-1] in row]
                for row in self.grid]
        most_tracks = max(len(present) for present in rows)

        # row pitch: deep n-well spacing, or room for the tracks above a row
        track_base = unit.height + OUTER + 0.4
        pitch_wells = unit.height + 2 * RING_DNWELL + kit.DNWELL_SPACE
        pitch_tracks = (track_base + (most_tracks - 1) * TRACK_PITCH + WIRE / 2
                        + 0.3 + (y_source - WIRE / 2))
        row_pitch = lay.snap(max(pitch_wells, pitch_tracks) + kit.GRID)
        step = {id(unit): unit.width + 2 * RING_DNWELL + kit.DNWELL_SPACE,
                id(dummy): dummy.width + 2 * RING_DNWELL + kit.DNWELL_SPACE}

        # place units and collect stub starts
        stubs = []          # (net, x, y_start, y_track)
        tracks = {}         # (row, net) -> y
        self.placements = []  # (device, x, y) of each unit's clear-box centre
        row_right = 0.0
        for row_index, row in enumerate(self.grid):
            y = row_index * row_pitch
            for k, net in enumerate(rows[row_index]):
                tracks[(row_index, net)] = lay.snap(y + track_base + k * TRACK_PITCH)
            slots = [("DUMMY", dummy)] + [(device, unit) for device in row] + [("DUMMY", dummy)]
            x = 0.0
            for device, cell in slots:
                top.insert(db.CellInstArray(cell.cell.cell_index(),
                                            db.Trans(db.Vector(lay.to_dbu(x), lay.to_dbu(y)))))
                if device != "DUMMY":
                    self.placements.append((device, x + cell.width / 2, y + cell.height / 2))
                for role, (sx, sy) in cell.stubs.items():
                    if role == "VDD":
                        net = "VDD"
                    elif device == "DUMMY":
                        net = "VSS"
                    else:
                        net = f"{role}_{device}"
                    stubs.append((net, x + sx, y + sy, tracks[(row_index, net)]))
                x = lay.snap(x + step[id(cell)])
            row_right = x - kit.DNWELL_SPACE - 2 * RING_DNWELL + OUTER

        # column lines at the right, one per net
        column_x = {net: lay.snap(row_right + EDGE_GAP + WIRE / 2 + k * TRACK_PITCH)
                    for k, net in enumerate(nets)}
        half = WIRE / 2
        for net, x, y_start, y_track in stubs:
            lay.rect(top, kit.MET2, x - half, y_start - half, x + half, y_track + half)
            lay.via2(top, x, y_track)
        for (row_index, net), y in tracks.items():
            lay.rect(top, kit.MET3, -OUTER, y - half, column_x[net] + half, y + half)
            lay.via2(top, column_x[net], y)

        array_top = max(tracks.values()) + 1.0
        bottom = -OUTER
        sub_x1 = -OUTER - SUB_GAP - TAP_WIDTH
        sub_y1 = bottom - SUB_GAP - TAP_WIDTH
        sub_x2 = column_x[nets[-1]] + half + SUB_GAP + TAP_WIDTH
        sub_y2 = array_top + SUB_GAP + TAP_WIDTH
        for net in nets:
            x = column_x[net]
            y_low = min(y for (_, track_net), y in tracks.items() if track_net == net)
            if net == "VSS":
                y_low = sub_y1 + TAP_WIDTH / 2
                lay.via1(top, x, y_low)
            lay.rect(top, kit.MET2, x - half, y_low - half, x + half, array_top)
            lay.pin(top, kit.MET2, net, x - half, array_top - 2 * WIRE, x + half, array_top)

        # substrate tap and the high-voltage marker over all
        self._substrate_ring(top, sub_x1, sub_y1, sub_x2, sub_y2)

        return lay.write_views(layout, self.subckt(name), out_dir, name)

    @staticmethod
    def _substrate_ring(cell, x1, y1, x2, y2):
        lay.tap_ring(cell, kit.PSDM, x1, y1, x2, y2)
        margin = 0.3
        lay.rect(cell, kit.HVI, x1 - margin, y1 - margin, x2 + margin, y2 + margin)
