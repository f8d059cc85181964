# -----------------------------------------------------------------------------
# trim_dac.py   Binary-weighted pfet trim DAC beside a base leg
# -----------------------------------------------------------------------------

from dataclasses import dataclass

from ..flow import device as dev
from ..flow import kit
from ..flow import layout as lay
from ..flow import netlist
from ..flow.params import Field, ParameterError, load
from .guard_ring import NBODY_IN, OUTERS, PTAP_IN, TAP_WIDTH
from .trim_dac_layout import BAR_DROP, SWITCH_FINGERS, WIRE, draw

BASE  = "B"
DUMMY = "D"
MAX_BITS = 8

# A strip stub beside a gate stub in metal 2, and the drain strap below the
# gate via, each need 0.54 um between centres, which sets the lower limits.
MIN_L = 0.8
MIN_W = 0.5
DEVICE_GRID = 0.01

SCHEMA = {
    "unit_w":      Field(float, low=MIN_W, high=kit.PFET_5V_RANGE["w"][1], grid=DEVICE_GRID),
    "unit_l":      Field(float, low=MIN_L, high=kit.PFET_5V_RANGE["l"][1], grid=DEVICE_GRID),
    "base":        Field(int, low=1, high=1024),
    "bits":        Field(list, low=2, high=MAX_BITS, item=Field(int, low=1, high=512)),
    "dummies":     Field(int, low=0, high=32),
    "order":       Field(list, low=1, high=16, item=Field(str)),
    "switch_w":    Field(float, low=kit.NFET_5V_OUTLINE_W, high=kit.NFET_5V_RANGE["w"][1],
                         grid=DEVICE_GRID),
    "switch_l":    Field(float, low=MIN_L, high=kit.NFET_5V_RANGE["l"][1], grid=DEVICE_GRID),
    "unit_ring":   Field(str, choices=("nwell",)),
    "switch_ring": Field(str, choices=("ptap",)),
}

# -----------------------------------------------------------------------------
# Routing dimensions (um)
# -----------------------------------------------------------------------------

TRACK_PITCH = 0.80
MET1_SPACE  = 0.14
MET3_SPACE  = 0.30
GATE_RISE   = 0.32     # gate contact centre above the diffusion, from the generator
CLEAR_ROOM  = 0.35     # clear box edge to the lowest row
TOP_ROOM    = 0.10
NFET_GAP    = 0.60     # switch pfets to their inverter nfet, in x
BIT_GAP     = 1.00     # between bit columns
NWELL_GAP   = 0.50     # n-well of the switch pfets to the p+ ring of the nfets
EDGE_GAP    = 1.00     # ring to the first column line
TOP_MARGIN  = 0.30     # p+ ring to the pins at the top edge

REACH_RULE = {"nwell": "LU.3, p-diffusion to n+ tap", "ptap": "LU.2, n-diffusion to p+ tap"}


def reach_side(kind):
    """Longest short side of a clear box whose centre the ring's tap contacts reach."""
    inset = (NBODY_IN if kind == "nwell" else PTAP_IN) + (TAP_WIDTH - kit.CONTACT) / 2
    return round(2 * (kit.LATCHUP_REACH - inset), 6)


def gate_net(symbol):
    return "G" if symbol == BASE else "VDD" if symbol == DUMMY else f"GS{symbol}"


def strip_nets(row):
    """VDD or Q on every strip of a row; None when a dummy cannot sit between VDD strips."""
    for first in ("VDD", "Q"):
        nets = [first]
        for symbol in row:
            if symbol == DUMMY and nets[-1] != "VDD":
                break
            nets.append(nets[-1] if symbol == DUMMY else "Q" if nets[-1] == "VDD" else "VDD")
        else:
            return nets
    return None


@dataclass
class Plan:
    """Every position of the cell, from the parameters alone (um)."""

    pitch: float
    row_y: list           # array rows, from the top
    switch_y: float
    bit_x: list
    nfet_x: list
    nfet_y: float
    nwell_box: tuple      # clear boxes of the two rings
    ptap_box: tuple
    tracks: dict          # (row or "T", net) -> y
    columns: dict         # net -> x
    top: float
    bbox: tuple


class TrimDac:
    """Base leg and segments of unit pfets in one n-well, switched by TRIM."""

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
        self.rows = self._parse_order(p["order"])
        self.strips = []
        for index, row in enumerate(self.rows):
            nets = strip_nets(row)
            if nets is None:
                raise ParameterError("trim_dac.order", f"row {index + 1} puts a dummy between a "
                                     "drain and a source, so an even number of units must lie "
                                     "between the dummies of a row")
            self.strips.append(nets)
        self.plan = self._plan()
        self._check_centroids()
        self._check_reach()

    @classmethod
    def from_file(cls, path):
        return cls(load(path, "trim_dac", SCHEMA))

    # -------------------------------------------------------------------------
    # Order
    # -------------------------------------------------------------------------

    def _parse_order(self, order):
        p = self.params
        symbols = {BASE: p["base"], DUMMY: p["dummies"]}
        symbols.update({str(index): units for index, units in enumerate(self.bits)})
        most = kit.PFET_5V_RANGE["fingers"][1]
        rows = [text.strip() for text in order]
        for index, row in enumerate(rows):
            unknown = sorted(set(row) - set(symbols))
            if not row or unknown:
                raise ParameterError("trim_dac.order", f"row {index + 1} is empty" if not row else
                                     f"row {index + 1} holds '{unknown[0]}', which is not one of "
                                     f"{', '.join(symbols)}")
            if len(row) != len(rows[0]):
                raise ParameterError("trim_dac.order", f"row {index + 1} holds {len(row)} units "
                                     f"and row 1 holds {len(rows[0])}, so the order is ragged")
            if len(row) > most:
                raise ParameterError("trim_dac.order", f"row {index + 1} holds {len(row)} units, "
                                     f"more than the {most} fingers of one generated device")
            inner = row[1:-1]
            if DUMMY in inner:
                raise ParameterError("trim_dac.order", f"row {index + 1} has a dummy in column "
                                     f"{inner.index(DUMMY) + 2}, and dummies sit at row ends")
        for symbol, wanted in symbols.items():
            found = sum(row.count(symbol) for row in rows)
            if found != wanted:
                name = {BASE: "base units", DUMMY: "dummies"}.get(symbol, f"units of bit {symbol}")
                raise ParameterError("trim_dac.order", f"the order holds {found} {name}, "
                                     f"and the set asks for {wanted}")
        return rows

    def slots(self):
        """(symbol, x, y) of every unit and dummy, at its gate centre."""
        plan, p = self.plan, self.params
        found = []
        for row, y in zip(self.rows, plan.row_y):
            y_mid = lay.snap(y + kit.PFET_5V_BOTTOM + p["unit_w"] / 2)
            found += [(symbol, self.gate_x(column), y_mid) for column, symbol in enumerate(row)]
        return found

    def gate_x(self, column):
        l = self.params["unit_l"]
        return round(kit.PFET_5V_EDGE + kit.PFET_5V_SD + column * (l + kit.PFET_5V_SD) + l / 2, 6)

    def centroid(self, symbols):
        points = [(x, y) for symbol, x, y in self.slots() if symbol in symbols]
        return tuple(sum(point[axis] for point in points) / len(points) for axis in (0, 1))

    def _check_centroids(self):
        slots = self.slots()
        centre = [(min(s[axis + 1] for s in slots) + max(s[axis + 1] for s in slots)) / 2
                  for axis in (0, 1)]
        for index, units in enumerate(self.bits):
            found = self.centroid(str(index))
            for axis, name in ((0, "x"), (1, "y")):
                nearest = min(abs(s[axis + 1] - centre[axis]) for s in slots)
                allowed = nearest / units if units % 2 else 0.0
                if abs(found[axis] - centre[axis]) > allowed + 1e-6:
                    raise ParameterError(
                        "trim_dac.order", f"bit {index} lies {found[axis] - centre[axis]:.3f} um "
                        f"from the centre of the array in {name}, where {units} units can come "
                        f"within {allowed:.3f} um")
        top = len(self.bits) - 1
        upper = self.centroid(str(top))
        lower = self.centroid("".join(str(index) for index in range(top)))
        for axis, name in ((0, "x"), (1, "y")):
            if abs(upper[axis] - lower[axis]) > 1e-6:
                raise ParameterError(
                    "trim_dac.order", f"bit {top} and the bits below it differ in centroid by "
                    f"{upper[axis] - lower[axis]:.3f} um in {name}, so the step between codes "
                    f"{(1 << top) - 1} and {1 << top} sees a gradient")

    def _check_reach(self):
        plan = self.plan
        for kind, box, key in (("nwell", plan.nwell_box, "order"),
                               ("ptap", plan.ptap_box, "switch_w")):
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

    def row_nets(self, row):
        return [net for net in ["G"] + [f"GS{index}" for index in range(len(self.bits))]
                if any(gate_net(symbol) == net for symbol in row)]

    def channel_nets(self):
        return ["TRIM", "TB", "G"] + [f"GS{index}" for index in range(len(self.bits))]

    def _plan(self):
        p = self.params
        w = p["unit_w"]
        diff_mid = kit.PFET_5V_BOTTOM + w / 2
        gate_mid = kit.PFET_5V_BOTTOM + w + GATE_RISE
        height = dev.outline(w, p["unit_l"], 1, kit.PFET_5V)[1]
        most = max(len(self.row_nets(row)) for row in self.rows)

        # row pitch, from the drain strap over the top track or the VDD bar
        # over the gate vias
        past_tracks = gate_mid + most * TRACK_PITCH + WIRE + MET3_SPACE - diff_mid
        past_gates = gate_mid + WIRE / 2 + MET1_SPACE + BAR_DROP + WIRE / 2
        pitch = lay.snap(max(past_tracks, past_gates) + kit.GRID)
        count = len(self.rows)
        row_y = [lay.snap(CLEAR_ROOM + (count - 1 - row) * pitch) for row in range(count)]
        switch_y = lay.snap(CLEAR_ROOM + count * pitch)

        tracks = {}
        for row, names in enumerate(self.rows):
            for k, net in enumerate(self.row_nets(names)):
                tracks[(row, net)] = lay.snap(row_y[row] + gate_mid + (k + 1) * TRACK_PITCH)
        for k, net in enumerate(self.channel_nets()):
            tracks[("T", net)] = lay.snap(switch_y + gate_mid + (k + 1) * TRACK_PITCH)

        # bit columns, switch pfets in the n-well and their nfet up and to the right
        bit_w = dev.outline(w, p["unit_l"], SWITCH_FINGERS, kit.PFET_5V)[0]
        nfet_w, nfet_h = dev.outline(p["switch_w"], p["switch_l"], 1, kit.NFET_5V)
        column = lay.snap(bit_w + NFET_GAP + nfet_w + BIT_GAP)
        bit_x = [lay.snap(index * column) for index in range(len(self.bits))]
        nfet_x = [lay.snap(x + bit_w + NFET_GAP) for x in bit_x]
        array_w = dev.outline(w, p["unit_l"], len(self.rows[0]), kit.PFET_5V)[0]
        width = max(array_w, lay.snap(bit_x[-1] + bit_w))
        nwell_box = (0.0, 0.0, width, lay.snap(switch_y + height + TOP_ROOM))
        # The nfet ring sits over the upper tracks, which only its own stubs
        # cross, so the channel above the switch row costs no height of its own.
        nfet_y = lay.snap(nwell_box[3] + OUTERS["nwell"] + NWELL_GAP + OUTERS["ptap"])
        ptap_box = (nfet_x[0], nfet_y, lay.snap(nfet_x[-1] + nfet_w),
                    lay.snap(nfet_y + nfet_h + TOP_ROOM))

        # column lines at the right, VDD nearest the ring
        nets = ["VDD", "Q", "G"] + [f"GS{index}" for index in range(len(self.bits))]
        start = max(width + OUTERS["nwell"], ptap_box[2] + OUTERS["ptap"]) + EDGE_GAP
        columns = {net: lay.snap(start + WIRE / 2 + k * TRACK_PITCH) for k, net in enumerate(nets)}
        top = lay.snap(max(ptap_box[3] + OUTERS["ptap"], max(tracks.values()) + WIRE / 2)
                       + TOP_MARGIN)
        bbox = (-OUTERS["nwell"], -OUTERS["nwell"], lay.snap(columns[nets[-1]] + WIRE / 2 + 0.5),
                top)
        return Plan(pitch, row_y, switch_y, bit_x, nfet_x, nfet_y, nwell_box, ptap_box,
                    tracks, columns, top, bbox)

    def size(self):
        """Width and height of the cell (um), predicted without drawing it."""
        x1, y1, x2, y2 = self.plan.bbox
        return lay.snap(x2 - x1), lay.snap(y2 - y1)

    # -------------------------------------------------------------------------
    # Netlist
    # -------------------------------------------------------------------------

    @property
    def ports(self):
        return ("VDD", "VSS", "G", "Q") + tuple(f"TRIM{index}" for index in range(len(self.bits)))

    def subckt(self, name="trim_dac"):
        p = self.params
        unit = (kit.PFET_5V, p["unit_w"], p["unit_l"])
        lines, counts = [], {}
        for symbol, _, _ in self.slots():
            device = {BASE: "MPB", DUMMY: "MPDUMMY"}.get(symbol, f"MPS{symbol}_")
            counts[device] = counts.get(device, 0) + 1
            drain = "VDD" if symbol == DUMMY else "Q"
            lines.append(netlist.mosfet(f"{device}{counts[device]}", drain, gate_net(symbol),
                                        "VDD", "VDD", *unit))
        for index in range(len(self.bits)):
            gate, trim, inverse = f"GS{index}", f"TRIM{index}", f"TB{index}"
            lines += [netlist.mosfet(f"MPP{index}", gate, inverse, "G", "VDD", *unit),
                      netlist.mosfet(f"MPT{index}", gate, trim, "VDD", "VDD", *unit),
                      netlist.mosfet(f"MPN{index}", inverse, trim, "VDD", "VDD", *unit),
                      netlist.mosfet(f"MNI{index}", inverse, trim, "VSS", "VSS", kit.NFET_5V,
                                     p["switch_w"], p["switch_l"])]
        header = [f"{name}: units of W = {p['unit_w']:g} um, L = {p['unit_l']:g} um, base "
                  f"{p['base']}, bits {' '.join(str(units) for units in self.bits)}, "
                  f"{p['dummies']} dummies on VDD",
                  f"rows {' / '.join(self.rows)}"]
        return netlist.subckt(name, self.ports, lines, header)

    # -------------------------------------------------------------------------
    # Layout
    # -------------------------------------------------------------------------

    def build(self, out_dir, name="trim_dac"):
        return draw(self, out_dir, name)
