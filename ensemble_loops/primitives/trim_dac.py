# -----------------------------------------------------------------------------
# trim_dac.py   Output array: input leg, base leg and trim segments
# -----------------------------------------------------------------------------

from dataclasses import dataclass

from ..flow import device as dev
from ..flow import kit
from ..flow import layout as lay
from ..flow import netlist
from ..flow.params import Field, ParameterError, load
from .array_order import BASE, DUMMY, INPUT, check_centroids, drain_net, gate_net, parse
from .array_order import strip_nets
from .guard_ring import NBODY_IN, OUTERS, PTAP_IMPLANT, PTAP_IN, TAP_WIDTH
from .trim_dac_layout import BAR_DROP, SWITCH_FINGERS, WIRE, band_nets, column_nets, draw
from .trim_dac_layout import drain_levels, drain_nets, switch_nets
from .unit_rows import CASCODE_LEFT, CASCODE_TOP

MAX_BITS = 8

# Two gate lines cross each column between its drain stubs, which sets the
# shortest unit. A cascode carries a source and a drain bar on every finger.
MIN_L = 1.35
MIN_W = 0.5
MIN_CASCODE_FINGER_W = 1.5
DEVICE_GRID = 0.01


class Flag(Field):
    """A true or false key. The shared field refuses a bool wherever it takes a number."""

    def check(self, key, value):
        if not isinstance(value, bool):
            raise ParameterError(key, f"expected bool, got {type(value).__name__}")
        return value


SCHEMA = {
    "unit_w":          Field(float, low=MIN_W, high=kit.PFET_5V_RANGE["w"][1], grid=DEVICE_GRID),
    "unit_l":          Field(float, low=MIN_L, high=kit.PFET_5V_RANGE["l"][1], grid=DEVICE_GRID),
    "input":           Field(int, low=0, high=1024, default=0),
    "base":            Field(int, low=1, high=1024),
    "bits":            Field(list, low=2, high=MAX_BITS, item=Field(int, low=1, high=512)),
    "dummies":         Field(int, low=2, high=64),
    "order":           Field(list, low=1, high=16, item=Field(str)),
    "switch_w":        Field(float, low=kit.NFET_5V_OUTLINE_W, high=kit.NFET_5V_RANGE["w"][1],
                             grid=DEVICE_GRID),
    "switch_l":        Field(float, low=0.8, high=kit.NFET_5V_RANGE["l"][1], grid=DEVICE_GRID),
    "cascode_w":       Field(float, low=MIN_CASCODE_FINGER_W, high=1000.0, grid=DEVICE_GRID,
                             default=None),
    "cascode_l":       Field(float, low=kit.PFET_5V_SHORT, high=kit.PFET_5V_RANGE["l"][1],
                             grid=DEVICE_GRID, default=None),
    "cascode_fingers": Field(int, low=1, high=64, default=None),
    "buffered":        Flag(bool, default=False),
    "unit_ring":       Field(str, choices=("nwell",)),
    "switch_ring":     Field(str, choices=("ptap",)),
}
CASCODE_KEYS = ("cascode_w", "cascode_l", "cascode_fingers")

# -----------------------------------------------------------------------------
# Routing dimensions (um)
# -----------------------------------------------------------------------------

TRACK_PITCH = 0.80
MET1_SPACE  = 0.14
MET3_SPACE  = 0.30
GATE_RISE   = 0.32     # gate contact centre above the diffusion, from the generator
LINE_OFFSET = 0.27     # gate lines from the gate centre, G left and the segment right
CLEAR_ROOM  = 0.35     # clear box edge to the lowest row
TOP_ROOM    = 0.10
SPLIT_GAP   = 0.30     # between the two devices of a split row
NFET_GAP    = 0.60     # switch pfets to their inverter nfet, in x
BIT_GAP     = 1.00     # between bit columns
NWELL_GAP   = 0.50     # n-well of the switch pfets to the p+ ring of the nfets
EDGE_GAP    = 1.00     # ring to the first column line
RING_GAP    = 2.00     # n-well to n-well of another net
TOP_MARGIN  = 0.30     # p+ ring to the pins at the top edge
SIDE_MARGIN = 0.50     # last column or ring to the cell edge

REACH_RULE = {"nwell": "LU.3, p-diffusion to n+ tap", "ptap": "LU.2, n-diffusion to p+ tap"}


def reach_side(kind):
    """Longest short side of a clear box whose centre the ring's tap contacts reach."""
    inset = (NBODY_IN if kind == "nwell" else PTAP_IN) + (TAP_WIDTH - kit.CONTACT) / 2
    return round(2 * (kit.LATCHUP_REACH - inset), 6)


# -----------------------------------------------------------------------------
# Plan
# -----------------------------------------------------------------------------

@dataclass
class Plan:
    """Every position of the cell, from the parameters alone (um)."""

    pitch: float
    row_y: list           # array rows, from the top
    part_x: list          # left edge of each device of a row
    switch_y: float
    bit_x: list
    nfet_x: list
    nfet_y: float
    nwell_box: tuple      # clear boxes of the rings
    ptap_box: tuple
    cascode_boxes: list   # input, then output cascode
    drain_tracks: dict    # (row, net) -> y
    switch_tracks: dict   # net -> y, over the switch row
    band: dict            # net -> y, under the array
    lines: dict           # (column, net) -> x
    columns: dict         # net -> x
    bottom: float
    top: float
    bbox: tuple


class TrimDac:
    """Input leg, base leg and segments of unit pfets in one n-well, switched by TRIM."""

    dummy = DUMMY
    gate_net = staticmethod(gate_net)

    def __init__(self, params):
        self.params = dict(params)
        p = self.params
        self.bits = list(p["bits"])
        for index, units in enumerate(self.bits):
            if units != self.bits[0] << index:
                raise ParameterError("trim_dac.bits", f"{self.bits} is not binary-weighted, "
                                     f"bit {index} must have {self.bits[0] << index} units")
        given = [key for key in CASCODE_KEYS if p[key] is not None]
        if p["input"] and len(given) < len(CASCODE_KEYS):
            missing = [key for key in CASCODE_KEYS if p[key] is None][0]
            raise ParameterError(f"trim_dac.{missing}", "an input leg needs its two cascodes")
        if given and not p["input"]:
            raise ParameterError(f"trim_dac.{given[0]}", "cascodes serve an input leg, and the "
                                 "set has none")
        if given:
            finger = round(p["cascode_w"] / p["cascode_fingers"], 6)
            if finger < MIN_CASCODE_FINGER_W or round(finger / DEVICE_GRID, 6) % 1:
                raise ParameterError("trim_dac.cascode_w", f"fingers of {finger:g} um are "
                                     f"narrower than {MIN_CASCODE_FINGER_W:g} um or off the "
                                     f"{DEVICE_GRID} um grid")
        if self.buffered and not p["input"]:
            raise ParameterError("trim_dac.buffered", "the input cascode's drain goes out on M, "
                                 "and the set has no input leg")
        self.rows, self.parts = self._parse_order(p["order"])
        self._part_x = self.part_x()
        self.strips = []
        for index, row in enumerate(self.rows):
            nets = []
            for part in self.split(row):
                found = strip_nets(part)
                if found is None:
                    raise ParameterError("trim_dac.order", f"row {index + 1} puts an input unit "
                                         "beside an output unit or a dummy on one drain strip")
                nets.append(found)
            self.strips.append(nets)
        self.plan = self._plan()
        self._check_centroids()
        self._check_reach()

    @classmethod
    def from_file(cls, path):
        return cls(load(path, "trim_dac", SCHEMA))

    @property
    def has_input(self):
        return self.params["input"] > 0

    @property
    def buffered(self):
        # A set built in code may leave the key out, as the design's own does.
        return bool(self.params.get("buffered", False))

    # -------------------------------------------------------------------------
    # Order
    # -------------------------------------------------------------------------

    def _parse_order(self, order):
        p = self.params
        counts = {INPUT: p["input"], BASE: p["base"], DUMMY: p["dummies"]}
        counts.update({str(index): units for index, units in enumerate(self.bits)})
        return parse(order, counts, kit.PFET_5V_RANGE["fingers"][1])

    def split(self, row):
        found, start = [], 0
        for length in self.parts:
            found.append(row[start:start + length])
            start += length
        return found

    def part_x(self):
        """Left edge of each device of a row (um)."""
        p = self.params
        found, x = [], 0.0
        for length in self.parts:
            found.append(x)
            x = lay.snap(x + dev.outline(p["unit_w"], p["unit_l"], length, kit.PFET_5V)[0]
                         + SPLIT_GAP)
        return found

    def column_x(self, column):
        """Gate centre of a column (um)."""
        l = self.params["unit_l"]
        for part, length in enumerate(self.parts):
            if column < length:
                return round(self._part_x[part] + kit.PFET_5V_EDGE + kit.PFET_5V_SD
                             + column * (l + kit.PFET_5V_SD) + l / 2, 6)
            column -= length
        raise IndexError(column)

    def slots(self):
        """(symbol, x, y) of every unit and dummy, at its gate centre."""
        plan, p = self.plan, self.params
        found = []
        for row, y in zip(self.rows, plan.row_y):
            y_mid = lay.snap(y + kit.PFET_5V_BOTTOM + p["unit_w"] / 2)
            found += [(symbol, self.column_x(column), y_mid) for column, symbol in enumerate(row)]
        return found

    def centroid(self, symbols):
        points = [(x, y) for symbol, x, y in self.slots() if symbol in symbols]
        return tuple(sum(point[axis] for point in points) / len(points) for axis in (0, 1))

    def _check_centroids(self):
        check_centroids(self.slots(), self.bits, self.has_input)

    def _check_reach(self):
        plan = self.plan
        boxes = [("nwell", plan.nwell_box, "order"), ("ptap", plan.ptap_box, "switch_w")]
        boxes += [("nwell", box, "cascode_w") for box in plan.cascode_boxes]
        for kind, box, key in boxes:
            width, height = lay.snap(box[2] - box[0]), lay.snap(box[3] - box[1])
            if min(width, height) > reach_side(kind) + 1e-9:
                raise ParameterError(
                    f"trim_dac.{key}", f"clear box of the {kind} ring of {width:g} um by "
                    f"{height:g} um has its centre beyond {kit.LATCHUP_REACH:g} um of the tap "
                    f"({REACH_RULE[kind]}), so its shorter side must be at most "
                    f"{reach_side(kind):g} um")

    # -------------------------------------------------------------------------
    # Placement
    # -------------------------------------------------------------------------

    @property
    def input_drain(self):
        return "M" if self.buffered else "G"

    def cascode_outline(self):
        p = self.params
        return dev.outline(round(p["cascode_w"] / p["cascode_fingers"], 6), p["cascode_l"],
                           p["cascode_fingers"], kit.PFET_5V)

    def _plan(self):
        p = self.params
        w, l = p["unit_w"], p["unit_l"]
        diff_mid = kit.PFET_5V_BOTTOM + w / 2
        gate_mid = kit.PFET_5V_BOTTOM + w + GATE_RISE
        height = dev.outline(w, l, 1, kit.PFET_5V)[1]
        drains = max(len(drain_nets(row)) for row in self.rows)

        # row pitch, from room for a bar over the gate vias or from the drain tracks
        past_gates = gate_mid + WIRE / 2 + MET1_SPACE + BAR_DROP + WIRE / 2
        past_tracks = (drains - 1) * TRACK_PITCH + WIRE + MET3_SPACE
        pitch = lay.snap(max(past_gates, past_tracks) + kit.GRID)
        count = len(self.rows)
        row_y = [lay.snap(CLEAR_ROOM + (count - 1 - row) * pitch) for row in range(count)]
        switch_y = lay.snap(CLEAR_ROOM + count * pitch)

        part_x = self._part_x
        array_w = lay.snap(part_x[-1] + dev.outline(w, l, self.parts[-1], kit.PFET_5V)[0])

        drain_tracks = drain_levels(self.rows, row_y, diff_mid)
        switch_tracks = {net: lay.snap(switch_y + gate_mid + (k + 1) * TRACK_PITCH)
                         for k, net in enumerate(switch_nets(self.bits))}

        # gate lines over each column, down to the band under the array
        lines = {}
        for column in range(len(self.rows[0])):
            symbols = {row[column] for row in self.rows} - {DUMMY}
            for symbol in symbols:
                net = gate_net(symbol)
                offset = -LINE_OFFSET if net == "G" else LINE_OFFSET
                lines[(column, net)] = lay.snap(self.column_x(column) + offset)
            if len({gate_net(symbol) for symbol in symbols} - {"G"}) > 1:
                raise ParameterError("trim_dac.order", f"column {column + 1} holds two "
                                     "segments, and a column carries one segment line")
        first = lay.snap(CLEAR_ROOM + diff_mid - WIRE - MET3_SPACE)
        band = {}
        for k, nets in enumerate(band_nets(self)):
            for net in nets:
                band[net] = lay.snap(first - k * TRACK_PITCH)
        bottom = lay.snap(min(band.values()) - WIRE / 2)

        # bit columns, switch pfets in the n-well and their nfet up and to the right
        bit_w = dev.outline(w, l, SWITCH_FINGERS, kit.PFET_5V)[0]
        nfet_w, nfet_h = dev.outline(p["switch_w"], p["switch_l"], 1, kit.NFET_5V)
        step = lay.snap(bit_w + NFET_GAP + nfet_w + BIT_GAP)
        bit_x = [lay.snap(index * step) for index in range(len(self.bits))]
        nfet_x = [lay.snap(x + bit_w + NFET_GAP) for x in bit_x]
        width = max(array_w, lay.snap(bit_x[-1] + bit_w))
        nwell_box = (0.0, 0.0, width, lay.snap(switch_y + height + TOP_ROOM))
        # The nfet ring sits over the upper tracks, which only its own stubs
        # cross, so the channel above the switch row costs no height of its own.
        # The array's HVI covers the whole cell, so the ring is spaced from its
        # implant edge and not from the edge of its own HVI.
        nfet_y = lay.snap(nwell_box[3] + OUTERS["nwell"] + NWELL_GAP + PTAP_IMPLANT)
        ptap_box = (nfet_x[0], nfet_y, lay.snap(nfet_x[-1] + nfet_w),
                    lay.snap(nfet_y + nfet_h + TOP_ROOM))

        # column lines at the right, VDD nearest the ring
        nets = column_nets(self)
        start = max(width + OUTERS["nwell"], ptap_box[2] + PTAP_IMPLANT) + EDGE_GAP
        columns = {net: lay.snap(start + WIRE / 2 + k * TRACK_PITCH) for k, net in enumerate(nets)}
        right = columns[nets[-1]] + WIRE / 2

        # cascodes beyond the columns, their stubs down to the band
        cascode_boxes = []
        if self.has_input:
            cascode_w, cascode_h = self.cascode_outline()
            box_w, box_h = lay.snap(cascode_w + CASCODE_LEFT), lay.snap(cascode_h + CASCODE_TOP)
            x1 = lay.snap(right + RING_GAP + OUTERS["nwell"])
            for _ in range(2):
                cascode_boxes.append((x1, 0.0, lay.snap(x1 + box_w), box_h))
                x1 = lay.snap(x1 + box_w + 2 * OUTERS["nwell"] + RING_GAP)
            right = cascode_boxes[-1][2] + OUTERS["nwell"]
            bottom = min(bottom, -OUTERS["nwell"])

        top = lay.snap(max(ptap_box[3] + PTAP_IMPLANT, max(switch_tracks.values()) + WIRE / 2)
                       + TOP_MARGIN)
        bottom = lay.snap(min(bottom, -OUTERS["nwell"]))
        bbox = (-OUTERS["nwell"], bottom, lay.snap(right + SIDE_MARGIN), top)
        return Plan(pitch, row_y, part_x, switch_y, bit_x, nfet_x, nfet_y, nwell_box, ptap_box,
                    cascode_boxes, drain_tracks, switch_tracks, band, lines, columns, bottom,
                    top, bbox)

    def size(self):
        """Width and height of the cell (um), predicted without drawing it."""
        x1, y1, x2, y2 = self.plan.bbox
        return lay.snap(x2 - x1), lay.snap(y2 - y1)

    # -------------------------------------------------------------------------
    # Netlist
    # -------------------------------------------------------------------------

    @property
    def ports(self):
        trims = tuple(f"TRIM{index}" for index in range(len(self.bits)))
        if self.buffered:
            return ("VDD", "VSS", "G", "M", "CP", "Q", "OUT") + trims
        if self.has_input:
            return ("VDD", "VSS", "G", "CP", "Q", "OUT") + trims
        return ("VDD", "VSS", "G", "Q") + trims

    def subckt(self, name="trim_dac"):
        p = self.params
        unit = (kit.PFET_5V, p["unit_w"], p["unit_l"])
        lines, counts = [], {}
        for symbol, _, _ in self.slots():
            device = {INPUT: "MPI", BASE: "MPB", DUMMY: "MPDUMMY"}.get(symbol, f"MPS{symbol}_")
            counts[device] = counts.get(device, 0) + 1
            lines.append(netlist.mosfet(f"{device}{counts[device]}", drain_net(symbol),
                                        gate_net(symbol), "VDD", "VDD", *unit))
        for index in range(len(self.bits)):
            gate, trim, inverse = f"GS{index}", f"TRIM{index}", f"TB{index}"
            lines += [netlist.mosfet(f"MPP{index}", gate, inverse, "G", "VDD", *unit),
                      netlist.mosfet(f"MPT{index}", gate, trim, "VDD", "VDD", *unit),
                      netlist.mosfet(f"MPN{index}", inverse, trim, "VDD", "VDD", *unit),
                      netlist.mosfet(f"MNI{index}", inverse, trim, "VSS", "VSS", kit.NFET_5V,
                                     p["switch_w"], p["switch_l"])]
        if self.has_input:
            cascode = (kit.PFET_5V, p["cascode_w"], p["cascode_l"], p["cascode_fingers"])
            lines += [netlist.mosfet("MPIC", self.input_drain, "CP", "PI", "PI", *cascode),
                      netlist.mosfet("MPOC", "OUT", "CP", "Q", "Q", *cascode)]
        header = [f"{name}: units of W = {p['unit_w']:g} um, L = {p['unit_l']:g} um, input "
                  f"{p['input']}, base {p['base']}, bits "
                  f"{' '.join(str(units) for units in self.bits)}, {p['dummies']} dummies on VDD"]
        header += [f"row {row}" for row in p["order"]]
        if self.has_input:
            header.append(f"cascodes W = {p['cascode_w']:g} um, L = {p['cascode_l']:g} um, "
                          f"{p['cascode_fingers']} fingers, body on source")
        if self.buffered:
            header.append("input cascode drain on M, apart from G")
        return netlist.subckt(name, self.ports, lines, header)

    # -------------------------------------------------------------------------
    # Layout
    # -------------------------------------------------------------------------

    def build(self, out_dir, name="trim_dac"):
        return draw(self, out_dir, name)
