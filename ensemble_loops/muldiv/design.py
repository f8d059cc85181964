# -----------------------------------------------------------------------------
# design.py   Sizes and operating conditions of muldiv
# -----------------------------------------------------------------------------

import math
from dataclasses import dataclass, replace
from fractions import Fraction

from ..flow import kit
from ..flow.kit import A_VT
from ..flow.curves import Geometry
from ..flow.spice_run import SizingError
from . import calibration
from .calibration import BITS, CODES

# -----------------------------------------------------------------------------
# Conditions
# -----------------------------------------------------------------------------

UNIT_POINT = (100e-9, 100e-9, 100e-9)       # I_A, I_B, I_C
FULL_POINT = (500e-9, 500e-9, 500e-9)

TRIM_TEMP = 27.0
VDD       = 3.3
VDD_LOW   = 3.0
VDD_HIGH  = 3.6
OUT_HOLD  = (1.0, 1.6)    # V, I_OUT held by the bench

# -----------------------------------------------------------------------------
# Sizes
# -----------------------------------------------------------------------------

LOOP = ("A", "B", "C", "OUT")

# every loop device is two units, each of its own count of fingers, in an
# order that cancels a linear gradient and lets the two middle units share a ring
QUAD_UNITS  = 2
FINGER_W    = 10.0     # um
QUAD_ORDER  = ("A C C A", "OUT B B OUT")
QUAD_DUMMY  = 2        # fingers of each row-end dummy


@dataclass(frozen=True)
class Design:
    # loop, as fingers of one width and length, and the devices that close it
    fingers:   tuple    = (8, 9, 18, 4)        # per unit of A, B, C and OUT
    finger_w:  float    = FINGER_W
    quad_l:    float    = 2.0                  # um
    follower:  Geometry = Geometry("follower", "nfet", 300.0, 1.0, 30, 800e-9)
    sink:      Geometry = Geometry("sink",     "nfet",   4.0, 4.0,  1, 100e-9)
    ncascode:  Geometry = Geometry("ncascode", "nfet",  20.0, 2.0,  2, 200e-9)
    stack:     Geometry = Geometry("stack",    "nfet",  20.0, 2.0,  2, 100e-9)
    hold:      Geometry = Geometry("hold",     "nfet",  16.0, 1.0,  2, 100e-9)
    switch:    Geometry = Geometry("switch",   "nfet",   2.0, 1.0,  1, 100e-9)

    # output mirror and trim DAC; a long unit keeps the input cascode saturated
    unit:      Geometry = Geometry("unit",     "pfet",   0.5, 8.0,  1, 1e-9)
    pcascode:  Geometry = Geometry("pcascode", "pfet",  40.0, 2.0,  4, 200e-9)

    # gate-line buffer, an OTA follower from the diode node m to the gate line g
    pair:      Geometry = Geometry("buffer_pair", "nfet", 40.0, 2.0, 2, 500e-9)
    load:      Geometry = Geometry("buffer_load", "pfet",  4.0, 4.0, 1, 500e-9)

    # bias
    pbias:     Geometry = Geometry("pbias",    "pfet",   4.0, 4.0,  1, 100e-9)
    pstack:    Geometry = Geometry("pstack",   "pfet",   0.5, 5.0,  1, 10e-9)
    pdiode:    Geometry = Geometry("pdiode",   "pfet",   0.5, 8.0,  1, 100e-9)
    pstart:    Geometry = Geometry("pstart",   "pfet",   0.42, 20.0, 1, 1e-9)

    base:        int   = calibration.BASE   # base leg, units
    search:      calibration.Search = calibration.SEARCH   # of the trim code
    inputs:      int   = 135      # input leg, units; centred by the sizing
    array_rows:  int   = 11       # rows of the output array, each with a dummy at both ends
    stack_count: int   = 3        # diodes under the nfet cascode gate
    ratio:       int   = 8        # reference, NR2 over NR1
    squares:     float = 440.0    # xhigh_po resistor of the reference, 0.35 um wide
    res_width:   float = 0.35     # um
    tail_units:  int   = 20       # sink units under each follower
    start_stack: int   = 8        # long pfets in series pulling the start-up node up
    cascode:     bool  = True     # nfet cascode on the drain of OUT
    pin_cap:     float = 20.0     # um, side of the MIM capacitor on the I_A and I_C pins
    buffered:    bool  = True     # OTA follower between the diode node and the gate line
    buffer_tail: int   = 10       # sink units under the OTA's pair
    lead_cap:    float = 22.5     # um, side of the MIM capacitor of the lead network on m
    lead_squares: float = 57.0    # xhigh_po squares of the lead network's resistor

    def __post_init__(self):
        if len(self.fingers) != len(LOOP) or not all(isinstance(count, int) and count > 0
                                                     for count in self.fingers):
            raise SizingError(f"loop fingers {self.fingers!r} are not four positive counts")
        a, b, c, out = self.fingers
        if a * b != c * out:
            raise SizingError(f"loop fingers {self.fingers} break W_A W_B = W_C W_OUT")

    def unit_fingers(self):
        """Fingers of each unit of A, B, C and OUT, as the schematic and the layout take them."""
        return dict(zip(LOOP, self.fingers))

    def loop(self):
        """Geometries of A, B, C and OUT; devices of one size share a name and a curve."""
        return tuple(Geometry(f"loop_{count}x{self.finger_w:g}x{self.quad_l:g}", "nfet",
                              QUAD_UNITS * count * self.finger_w, self.quad_l,
                              QUAD_UNITS * count, 150e-9)
                     for count in self.unit_fingers().values())

    def geometries(self):
        return [*dict.fromkeys(self.loop()), self.follower, self.sink, self.ncascode,
                self.stack, self.hold, self.switch, self.unit, self.pcascode, self.pbias,
                self.pstack, self.pdiode, self.pstart, self.pair, self.load]

    def k(self, code):
        return calibration.k(code, self.base)

    def units_on(self, code):
        if code not in CODES:
            raise SizingError(f"code {code} lies outside 0 to 31")
        return sum(bit for index, bit in enumerate(BITS) if code >> index & 1)


def code_for(gain, design):
    return calibration.code_for(gain, design.base, design.search.weight)


# -----------------------------------------------------------------------------
# Quad size
# -----------------------------------------------------------------------------

MIN_RATIO   = 100      # W/L
MIN_AREA    = 400      # um2, W L
WIDTH_GRID  = 10       # um
LENGTHS     = (1.0, 2.0, 4.0)


def exact(value):
    # Decimal text avoids binary rounding (0.07 * 100 evaluates above 7).
    return Fraction(str(value))


def meets_targets(w, l, ratio=MIN_RATIO, area=MIN_AREA):
    w, l = exact(w), exact(l)
    return w / l >= exact(ratio) and w * l >= exact(area)


def smallest_width(l, ratio=MIN_RATIO, area=MIN_AREA, grid=WIDTH_GRID):
    l, grid = exact(l), exact(grid)
    need = max(exact(ratio) * l, exact(area) / l)
    return math.ceil(need / grid) * grid


def pick_size(lengths=LENGTHS, ratio=MIN_RATIO, area=MIN_AREA, grid=WIDTH_GRID):
    """Return (W, L) in um with the smallest W L; a tie goes to the longer L."""
    if not lengths:
        raise ValueError("no candidate length")
    for name, value in (("ratio", ratio), ("area", area), ("grid", grid)):
        if not value > 0:
            raise ValueError(f"{name} must be positive, got {value}")
    low, high = kit.NFET_5V_RANGE["l"]
    for l in lengths:
        if not low <= l <= high:
            raise ValueError(f"candidate L = {l} um lies outside {low} to {high} um")

    candidates = []
    for l in lengths:
        w = smallest_width(l, ratio, area, grid)
        if not meets_targets(w, l, ratio, area):
            raise ValueError(f"W = {w} um on the grid misses the targets at L = {l} um")
        candidates.append((w * exact(l), -exact(l), w))
    _, negative_l, w = min(candidates)
    return float(w), float(-negative_l)


def quad_params(design):
    """Parameter set of the translinear_quad layout for the design's loop."""
    params = {"l": design.quad_l, "finger_w": design.finger_w}
    params.update({f"fingers_{name.lower()}": count
                   for name, count in design.unit_fingers().items()})
    params.update(order=list(QUAD_ORDER), dummy_fingers=QUAD_DUMMY)
    return params


def array_params(design):
    """Parameter set of the trim_dac layout: input leg, base leg, segments and cascodes.

    The block's rows come first. A design whose counts or units do not suit
    them takes the row count, up to as many, of the least outline.
    """
    from ..flow.params import ParameterError
    from ..primitives.array_order import arrange
    from ..primitives.trim_dac import TrimDac

    def params(rows):
        order = arrange(design.inputs, design.base, list(BITS), rows)
        return {"unit_w": design.unit.w, "unit_l": design.unit.l, "input": design.inputs,
                "base": design.base, "bits": list(BITS),
                "dummies": sum(row.count("D") for row in order), "order": order,
                "switch_w": design.switch.w, "switch_l": design.switch.l,
                "cascode_w": design.pcascode.w, "cascode_l": design.pcascode.l,
                "cascode_fingers": design.pcascode.nf, "unit_ring": "nwell",
                "switch_ring": "ptap", "buffered": design.buffered}

    found = []
    for rows in range(design.array_rows, 0, -1):
        try:
            width, height = TrimDac(params(rows)).size()
        except ParameterError:
            continue
        found.append((rows != design.array_rows, width * height, rows))
    if not found:
        raise SizingError(f"no row count up to {design.array_rows} arranges the output array")
    return params(min(found)[2])


def equal_loop(design, w, l):
    """The design with four equal loop devices of W and L, at its finger width."""
    count = w / (QUAD_UNITS * design.finger_w)
    if abs(count - round(count)) > 1e-9:
        raise SizingError(f"W = {w:g} um is not {QUAD_UNITS} units of {design.finger_w:g} um "
                          "fingers")
    return replace(design, fingers=(round(count),) * len(LOOP), quad_l=l)


def weak_inversion(design):
    """W/L and W L of each loop device against the targets of the smallest equal quad."""
    return [(name, geometry.w / geometry.l, geometry.area)
            for name, geometry in zip(LOOP, design.loop())]


def block_design():
    return Design()


def sigma_vt(geometry):
    return A_VT[geometry.kind] / math.sqrt(geometry.area)

