# -----------------------------------------------------------------------------
# cascode_mirror.py   Common-centroid pfet mirror with low-voltage cascodes
# -----------------------------------------------------------------------------

from dataclasses import dataclass

from ..flow import device as dev
from ..flow import kit
from ..flow import layout as lay
from ..flow import netlist
from ..flow.params import Field, ParameterError, load, on_grid
from . import mirror_rows as order
from . import unit_rows as rows
from .guard_ring import NBODY_IN, NBODY_OUT, OUTERS, GuardRing
from .mirror_rows import DUMMY, OrderError

PORTS    = ("VDD", "G", "CP", "Q", "OUT")

# ngspice takes GND for ground, node 0
RESERVED = ("VDD", "G", "CP", "OUT", "GND")

# instance prefixes of leg units and dummies, distinct whatever a leg is named
LEG_PREFIX   = "MPL"
DUMMY_PREFIX = "MPDUMMY"

# Magic's generator draws W and L on a 10 nm grid, as in the quad
DEVICE_GRID = 0.01
FINGER_W    = (kit.PFET_5V_OUTLINE_W, kit.PFET_5V_RANGE["w"][1])
LENGTH      = (kit.PFET_5V_SHORT, kit.PFET_5V_RANGE["l"][1])

# The cascode runs a source bar and a drain bar across every finger in metal 2
MIN_CASCODE_FINGER_W = 1.5

MAX_LEG_UNITS = 512

SCHEMA = {
    "unit_w":          Field(float, low=FINGER_W[0], high=FINGER_W[1], grid=DEVICE_GRID),
    "unit_l":          Field(float, low=LENGTH[0], high=LENGTH[1], grid=DEVICE_GRID),
    "unit_fingers":    Field(int, low=1, high=16),
    "legs":            Field(list, low=1, high=8, item=Field(list, low=2, high=2)),
    "rows":            Field(int, low=1, high=12),
    "dummies":         Field(int, low=1, high=4),
    "cascode_w":       Field(float, low=MIN_CASCODE_FINGER_W, high=1000.0, grid=DEVICE_GRID),
    "cascode_l":       Field(float, low=LENGTH[0], high=LENGTH[1], grid=DEVICE_GRID),
    "cascode_fingers": Field(int, low=1, high=64),
    "ring":            Field(str, choices=("nwell",)),
}

# -----------------------------------------------------------------------------
# Drawing dimensions (um)
# -----------------------------------------------------------------------------

WIRE        = 0.40     # metal 2 stubs and columns, metal 3 tracks
TRACK_PITCH = 0.80
MET1_SPACE  = 0.14
BAR_DROP    = 0.35     # VDD bar centre below a row
GATE_LIFT   = 0.205    # gate contact metal above the diffusion, from the generator
GATE_BAR    = 0.40     # joined gate contacts
GATE_ROOM   = 0.50     # left of the first leg device, for the gate via
DEVICE_GAP  = 0.30     # between devices of one row
CLEAR_ROOM  = 0.35     # clear box edge to the lowest row
ROW_ROOM    = 0.10     # gate bar or top track to the clear box edge
TRACK_CLEAR = 0.30     # ring to the first cascode track
RING_GAP    = 2.00     # n-well to n-well of another net (nwell.8)
EDGE_GAP    = 1.00     # last ring to the first column line
PIN_ROOM    = 1.00     # last track to the top of the column lines

OUTER = OUTERS["nwell"]

# LU.3 asks for p-diffusion within 15 um of an n+ tap contact, and the
# centre of a clear box is the point farthest from its ring.
CUT_IN = NBODY_IN + (kit.TAP_WIDTH - kit.CONTACT) / 2
MAX_SHORT_SIDE = round(2 * (kit.LATCHUP_REACH - CUT_IN), 6)


def finger_width(params, prefix):
    return round(params[f"{prefix}_w"] / params[f"{prefix}_fingers"], 6)


@dataclass
class Plan:
    """Every position of the cell, from the parameters alone (um)."""

    pitch: float
    runs: list            # mirror devices, in mirror ring coordinates
    mirror: tuple         # clear boxes of the three rings
    input_cascode: tuple
    output_cascode: tuple
    row_tracks: dict      # (row, leg) -> y, at the drain vias and above
    cascode_tracks: dict  # net -> y
    gate_x: float         # gate vias of every row and the G line through them
    vdd_tap: tuple        # n+ tap corner of the mirror ring, up to the VDD track
    columns: dict         # net -> x
    top: float

    def tracks(self):
        """Every metal 3 track as (net, y, left end)."""
        found = [(net, y, self.mirror[0]) for (_, net), y in self.row_tracks.items()]
        starts = {"G": self.gate_x, "VDD": self.vdd_tap[0]}
        return found + [(net, y, starts.get(net, self.input_cascode[0]))
                        for net, y in self.cascode_tracks.items()]

    @property
    def bbox(self):
        return (-OUTER, -OUTER, max(self.columns.values()) + WIRE / 2, self.top)


class CascodeMirror:
    """Mirror legs of pfet_g5v0d10v5 units and their two cascodes."""

    def __init__(self, params):
        self.params = dict(params)
        for prefix, low in (("unit", FINGER_W[0]), ("cascode", MIN_CASCODE_FINGER_W)):
            width, key = finger_width(self.params, prefix), f"cascode_mirror.{prefix}_w"
            if not on_grid(width, DEVICE_GRID):
                raise ParameterError(key, f"fingers of {width:g} um are off the {DEVICE_GRID} um "
                                          "grid of Magic's generator")
            if not low <= width <= FINGER_W[1]:
                raise ParameterError(key, f"fingers of {width:g} um lie outside {low:g} um to "
                                          f"{FINGER_W[1]:g} um")
        try:
            self.legs = order.check_legs(self.params["legs"], RESERVED, MAX_LEG_UNITS)
            counts = order.row_counts(self.legs, self.params["rows"])
        except OrderError as error:
            raise ParameterError("cascode_mirror.legs", str(error))
        self.row_names = order.interleave(counts)
        self.plan = self._plan()

        checks = (("mirror", self.plan.mirror, "rows", "legs"),
                  ("input cascode", self.plan.input_cascode, "cascode_w", "cascode_fingers"),
                  ("output cascode", self.plan.output_cascode, "cascode_w", "cascode_fingers"))
        for what, box, tall_key, wide_key in checks:
            width, height = lay.snap(box[2] - box[0]), lay.snap(box[3] - box[1])
            if min(width, height) > MAX_SHORT_SIDE + 1e-9:
                key = tall_key if height <= width else wide_key
                raise ParameterError(f"cascode_mirror.{key}",
                                     f"clear box of the {what} ring is {width:g} um by "
                                     f"{height:g} um, and its centre lies beyond "
                                     f"{kit.LATCHUP_REACH:g} um of the n+ tap (LU.3), so its "
                                     f"shorter side must be at most {MAX_SHORT_SIDE:g} um")

        name, dx, dy = order.worst_offset(self.plan.runs, self.input_leg)
        if max(abs(dx), abs(dy)) > 1e-6:
            raise ParameterError("cascode_mirror.legs",
                                 f"the centroid of leg {name} lies {dx:.3f} um in x and "
                                 f"{dy:.3f} um in y from that of leg {self.input_leg}")

    @classmethod
    def from_file(cls, path):
        return cls(load(path, "cascode_mirror", SCHEMA))

    @property
    def input_leg(self):
        return self.legs[0][0]

    @property
    def ports(self):
        if len(self.legs) == 1:
            return PORTS
        return PORTS + tuple(name for name, _ in self.legs if name != "Q")

    def size(self):
        """Width and height of the cell (um), predicted without drawing it."""
        x1, y1, x2, y2 = self.plan.bbox
        return lay.snap(x2 - x1), lay.snap(y2 - y1)

    # -------------------------------------------------------------------------
    # Placement
    # -------------------------------------------------------------------------

    def _unit_outline(self, units):
        p = self.params
        return dev.outline(finger_width(p, "unit"), p["unit_l"], units * p["unit_fingers"],
                           kit.PFET_5V)

    def _cascode_outline(self):
        p = self.params
        return dev.outline(finger_width(p, "cascode"), p["cascode_l"], p["cascode_fingers"],
                           kit.PFET_5V)

    def _plan(self):
        p = self.params
        count, w = p["rows"], finger_width(p, "unit")
        legs = [name for name, _ in self.legs]
        diff_mid = kit.PFET_5V_BOTTOM + w / 2
        bar_top = kit.PFET_5V_BOTTOM + w + GATE_LIFT + GATE_BAR

        # row pitch, from the gate bar over the next VDD bar or the drain tracks
        past_gates = bar_top + MET1_SPACE + BAR_DROP + WIRE / 2
        pitch = lay.snap(max(past_gates, len(legs) * TRACK_PITCH))
        row_top = max(bar_top, diff_mid + (len(legs) - 1) * TRACK_PITCH + WIRE / 2) + ROW_ROOM

        # mirror rows from the top, all alike
        runs, row_tracks = [], {}
        for row in range(count):
            y = lay.snap(CLEAR_ROOM + (count - 1 - row) * pitch)
            x = 0.0
            for index, run in enumerate(order.runs_of(self.row_names, row, p["unit_fingers"],
                                                      p["dummies"])):
                run.width, run.height = self._unit_outline(run.units)
                run.x, run.y = x, y
                gap = GATE_ROOM if index == 0 else DEVICE_GAP
                x = lay.snap(x + run.width + gap)
                runs.append(run)
            # The first leg's track lies on its drain vias, so via2 stacks on via1 there.
            for k, net in enumerate(legs):
                row_tracks[(row, net)] = lay.snap(y + diff_mid + k * TRACK_PITCH)
        mirror_w = max(run.x + run.width for run in runs)
        mirror_h = CLEAR_ROOM + (count - 1) * pitch + row_top
        mirror = (0.0, 0.0, lay.snap(mirror_w), lay.snap(mirror_h))

        # G line just left of the first leg device, VDD from the tap's top right corner
        gate_x = lay.snap(runs[1].x - 0.1)
        corner = NBODY_OUT - kit.TAP_WIDTH / 2
        vdd_tap = (lay.snap(mirror[2] + corner), lay.snap(mirror[3] + corner))

        # cascode rings to the right, on the bottom line of the mirror
        width, height = self._cascode_outline()
        box_w, box_h = lay.snap(width + rows.CASCODE_LEFT), lay.snap(height + rows.CASCODE_TOP)
        x1 = lay.snap(mirror[2] + 2 * OUTER + RING_GAP)
        input_cascode = (x1, 0.0, lay.snap(x1 + box_w), box_h)
        x1 = lay.snap(input_cascode[2] + 2 * OUTER + RING_GAP)
        output_cascode = (x1, 0.0, lay.snap(x1 + box_w), box_h)

        # cascode tracks above every ring
        base = lay.snap(max(mirror[3], box_h) + OUTER + TRACK_CLEAR + WIRE / 2)
        cascode_nets = ["G", "CP", self.input_leg, "Q", "OUT", "VDD"]
        cascode_tracks = {net: lay.snap(base + k * TRACK_PITCH)
                          for k, net in enumerate(cascode_nets)}

        column_nets = list(dict.fromkeys(list(PORTS) + [name for name, _ in self.legs]))
        first = lay.snap(output_cascode[2] + OUTER + EDGE_GAP + WIRE / 2)
        columns = {net: lay.snap(first + k * TRACK_PITCH) for k, net in enumerate(column_nets)}
        top = lay.snap(max(cascode_tracks.values()) + PIN_ROOM)
        return Plan(pitch, runs, mirror, input_cascode, output_cascode, row_tracks, cascode_tracks,
                    gate_x, vdd_tap, columns, top)

    # -------------------------------------------------------------------------
    # Netlist
    # -------------------------------------------------------------------------

    def subckt(self, name="cascode_mirror"):
        p = self.params
        model = kit.PFET_5V
        lines, dummies, counts = [], [], {}
        for run in self.plan.runs:
            w = run.units * p["unit_w"]
            fingers = run.units * p["unit_fingers"]
            if run.name == DUMMY:
                instance = f"{DUMMY_PREFIX}{len(dummies) + 1}"
                dummies.append(netlist.mosfet(instance, "VDD", "VDD", "VDD", "VDD", model, w,
                                              p["unit_l"], fingers))
                continue
            counts[run.name] = counts.get(run.name, 0) + 1
            instance = f"{LEG_PREFIX}{run.name}_{counts[run.name]}"
            lines.append(netlist.mosfet(instance, run.name, "G", "VDD", "VDD", model, w,
                                        p["unit_l"], fingers))
        cascode = (model, p["cascode_w"], p["cascode_l"], p["cascode_fingers"])
        lines.append(netlist.mosfet("MPIC", "G", "CP", self.input_leg, self.input_leg, *cascode))
        lines.append(netlist.mosfet("MPOC", "OUT", "CP", "Q", "Q", *cascode))

        header = [f"{name}: units of W = {p['unit_w']:g} um, L = {p['unit_l']:g} um and "
                  f"{p['unit_fingers']} fingers",
                  f"rows ({p['rows']}) of {order.row_text(self.row_names)}, dummies of "
                  f"{p['dummies']} units at each end with every terminal on VDD"]
        header += [f"leg {leg}: {units} units, W = {units * p['unit_w']:g} um"
                   for leg, units in self.legs]
        header.append(f"cascodes W = {p['cascode_w']:g} um, L = {p['cascode_l']:g} um, "
                      f"{p['cascode_fingers']} fingers, body on source")
        return netlist.subckt(name, self.ports, lines + dummies, header)

    # -------------------------------------------------------------------------
    # Mirror rows
    # -------------------------------------------------------------------------

    def _draw_rows(self, top, devices, tap, stubs):
        plan = self.plan
        gate_bars = {}
        for run in plan.runs:
            device = devices[run.units * self.params["unit_fingers"]]
            strips, gates, middle = rows.placed(top, device, run.x, run.y)
            nets = ["VDD" if run.name == DUMMY or k % 2 == 0 else run.name
                    for k in range(len(strips))]
            bar = lay.snap(run.y - BAR_DROP)
            drains = rows.tie_strips(top, strips, nets, bar, middle)
            gate_y1 = gates[0][1]

            if run.name == DUMMY:
                # gate strapped to the first strip
                x1, _, x2, y2 = strips[0]
                lay.rect(top, kit.MET1, x1, y2, x2, gate_y1 + GATE_BAR)
                lay.rect(top, kit.MET1, x1, gate_y1, gates[-1][2], gate_y1 + GATE_BAR)
                continue

            for net, x in drains:
                stubs.append((x, middle, plan.row_tracks[(run.row, net)]))
            right = gate_bars.get(run.row, (bar, gate_y1, 0.0))[2]
            gate_bars[run.row] = (bar, gate_y1, max(right, gates[-1][2]))

        # VDD bar and one gate bar a row, its via on the G line
        low = None
        for bar, y1, x2 in gate_bars.values():
            rows.vdd_bar(top, tap, bar)
            lay.rect(top, kit.MET1, plan.gate_x - 0.2, y1, x2, y1 + GATE_BAR)
            y = lay.snap(y1 + GATE_BAR / 2)
            lay.via1(top, plan.gate_x, y)
            low = y if low is None else min(low, y)
        stubs.append((plan.gate_x, low, plan.cascode_tracks["G"]))

    # -------------------------------------------------------------------------
    # Cascodes
    # -------------------------------------------------------------------------

    def _draw_cascode(self, top, device, box, nets, tracks, stubs):
        """One cascode in its own ring, body on its source; nets are (D, G, S)."""
        points = rows.cascode(top, device, box, WIRE)
        for role, net in zip("DGS", nets):
            stubs.append((*points[role], tracks[net]))

    # -------------------------------------------------------------------------
    # Layout
    # -------------------------------------------------------------------------

    def build(self, out_dir, name="cascode_mirror"):
        p = self.params
        plan = self.plan
        layout = lay.new_layout()
        top = layout.create_cell(name)

        # one generated device per finger count
        wanted = {("unit", run.units * p["unit_fingers"]) for run in plan.runs}
        wanted.add(("cascode", p["cascode_fingers"]))
        devices = {item: rows.generated(layout, finger_width(p, item[0]), p[f"{item[0]}_l"],
                                        item[1], out_dir, kit.PFET_5V)
                   for item in sorted(wanted)}
        cascode = devices[("cascode", p["cascode_fingers"])]
        units = {fingers: device for (prefix, fingers), device in devices.items()
                 if prefix == "unit"}

        # ring first, so every row bar reaches its tap
        stubs = []
        tap = GuardRing.draw(top, *plan.mirror, p["ring"])["B"]
        self._draw_rows(top, units, tap, stubs)
        lay.via1(top, *plan.vdd_tap)
        stubs.append((*plan.vdd_tap, plan.cascode_tracks["VDD"]))

        self._draw_cascode(top, cascode, plan.input_cascode, ("G", "CP", self.input_leg),
                           plan.cascode_tracks, stubs)
        self._draw_cascode(top, cascode, plan.output_cascode, ("OUT", "CP", "Q"),
                           plan.cascode_tracks, stubs)

        # stubs up to the metal 3 tracks, tracks across to the column lines
        half = WIRE / 2
        for x, y_start, y_track in stubs:
            lay.rect(top, kit.MET2, x - half, y_start - half, x + half, y_track + half)
            lay.via2(top, x, y_track)
        for net, y, x_from in plan.tracks():
            lay.rect(top, kit.MET3, x_from, y - half, plan.columns[net] + half, y + half)
            lay.via2(top, plan.columns[net], y)

        ports = set(self.ports)
        for net, x in plan.columns.items():
            y_low = min(y for track_net, y, _ in plan.tracks() if track_net == net)
            lay.rect(top, kit.MET2, x - half, y_low - half, x + half, plan.top)
            if net in ports:
                lay.pin(top, kit.MET2, net, x - half, plan.top - 2 * WIRE, x + half, plan.top)

        return lay.write_views(layout, self.subckt(name), out_dir, name)
