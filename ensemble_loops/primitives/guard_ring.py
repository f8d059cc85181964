# -----------------------------------------------------------------------------
# guard_ring.py   Guard rings of the 5 V devices
# -----------------------------------------------------------------------------

from itertools import combinations

import klayout.db as db

from ..flow import device as dev
from ..flow import kit
from ..flow import layout as lay
from ..flow import netlist
from ..flow.params import Field, ParameterError, load, on_grid
from .tap_strips import draw_strips

KINDS = ("deep_nwell", "ptap", "nwell")

SCHEMA = {
    "type":   Field(str, choices=KINDS),
    "width":  Field(float, low=2.0, high=400.0, grid=kit.GRID),
    "height": Field(float, low=2.0, high=400.0, grid=kit.GRID),
}

MAX_HOLES = 64

SHARED_SCHEMA = {
    "type":  Field(str, choices=KINDS),
    "holes": Field(list, low=1, high=MAX_HOLES),
}

HOLE_SIDES  = (SCHEMA["width"].low, SCHEMA["width"].high)
HOLE_CORNER = (0.0, 2000.0)

# -----------------------------------------------------------------------------
# Ring stack, as offsets outward from the clear inner box (um)
# -----------------------------------------------------------------------------

TAP_WIDTH   = kit.TAP_WIDTH
INNER_GAP   = 0.60                                  # device to p+ tap
PTAP_IN     = INNER_GAP
PTAP_OUT    = PTAP_IN + TAP_WIDTH
NWELL_IN    = PTAP_OUT + 0.40                       # p+ tap to n-well
DNWELL_EDGE = NWELL_IN + kit.NWELL_INTO_DNWELL
NWELL_OUT   = DNWELL_EDGE + kit.NWELL_OVER_DNWELL
NTAP_IN     = (NWELL_IN + NWELL_OUT - TAP_WIDTH) / 2
NTAP_OUT    = NTAP_IN + TAP_WIDTH
OUTER       = NWELL_OUT                             # the ring's extent
CUT_IN      = PTAP_IN + (TAP_WIDTH - kit.CONTACT) / 2  # p+ tap contacts

# p+ tap ring of nfets on the substrate, its HVI beyond its implant
PTAP_IMPLANT = PTAP_OUT + kit.IMPLANT_OVER_TAP
PTAP_OUTER   = PTAP_OUT + kit.HVI_OVER_TAP

# n-well over pfets, closed by its n+ tap ring
NBODY_IN    = INNER_GAP
NBODY_OUT   = NBODY_IN + TAP_WIDTH
NWELL_OVER  = NBODY_OUT + kit.NWELL_OVER_HV_TAP
NCUT_IN     = NBODY_IN + (TAP_WIDTH - kit.CONTACT) / 2  # n+ tap contacts

OUTERS = {"deep_nwell": OUTER, "ptap": PTAP_OUTER, "nwell": NWELL_OVER}

# -----------------------------------------------------------------------------
# Shared deep n-well: p-well holes parted by n-well strips
# -----------------------------------------------------------------------------

# Each hole keeps the p+ tap and p-well edge of the ring above, and its n+ tap
# ring sits as close to the p+ tap as diff/tap.20 allows. Two holes at STRIP
# share one n+ tap down the middle of the n-well strip between them.
NTAP_TO_PTAP   = 0.76                               # diff/tap.20
STRIP_NTAP_IN  = PTAP_OUT + NTAP_TO_PTAP
STRIP_NTAP_OUT = STRIP_NTAP_IN + TAP_WIDTH
STRIP          = round(2 * STRIP_NTAP_IN + TAP_WIDTH, 6)   # clear box to clear box

# -----------------------------------------------------------------------------
# Latch-up reach of each ring's own tap
# -----------------------------------------------------------------------------

# The centre of the clear box is the point farthest from the tap, and a
# device inside covers it, so the shorter side sets the latch-up reach.
# Magic's deck grows the tap contacts by 14.915 um for all three rules.
REACH = {
    "deep_nwell": ("p+ tap", "LU.2.1", CUT_IN),
    "ptap":       ("p+ tap", "LU.2",   CUT_IN),
    "nwell":      ("n+ tap", "LU.3",   NCUT_IN),
}
MAX_SHORT_SIDES = {kind: round(2 * (kit.LATCHUP_REACH - cut_in), 6)
                   for kind, (_, _, cut_in) in REACH.items()}

# -----------------------------------------------------------------------------
# Occupant device of each ring's own view
# -----------------------------------------------------------------------------

# LVS fails a cell without devices, so the ring's own view encloses one small
# device whose body is the ring's tap. The pfet, 1.55 um by 1.815 um, is the
# larger and fits the lower limit of 2 um on width and height.
OCCUPANTS = {
    "deep_nwell": {"model": kit.NFET_5V, "w": 1.0, "l": 0.5, "fingers": 1},
    "ptap":       {"model": kit.NFET_5V, "w": 1.0, "l": 0.5, "fingers": 1},
    "nwell":      {"model": kit.PFET_5V, "w": 1.0, "l": 0.6, "fingers": 1},
}

PORTS = {
    "deep_nwell": ("D", "G", "S", "B", "VDD"),
    "ptap":       ("D", "G", "S", "B"),
    "nwell":      ("D", "G", "S", "B"),
}


def hole_row(sizes):
    """Clear boxes of the given (width, height), left to right at STRIP, bottoms at y = 0."""
    holes, x = [], 0.0
    for width, height in sizes:
        holes.append((x, 0.0, width, height))
        x = lay.snap(x + width + STRIP)
    return holes


def holes_box(holes):
    """Bounding box of the clear boxes (um)."""
    return (min(x for x, _, _, _ in holes), min(y for _, y, _, _ in holes),
            lay.snap(max(x + w for x, _, w, _ in holes)), lay.snap(max(y + h for _, y, _, h in holes)))


def shared_size(holes):
    """Width and height of a shared deep n-well ring (um), predicted without drawing it."""
    x1, y1, x2, y2 = holes_box(holes)
    return lay.snap(x2 - x1 + 2 * OUTER), lay.snap(y2 - y1 + 2 * OUTER)


def separation(first, second):
    """Gap between two clear boxes along the axis that parts them most (negative if they overlap)."""
    (x1, y1, w1, h1), (x2, y2, w2, h2) = first, second
    return round(max(x2 - x1 - w1, x1 - x2 - w2, y2 - y1 - h1, y1 - y2 - h2), 6)


def check_holes(value, key="guard_ring.holes"):
    """Clear boxes [x, y, width, height] from a parameter set, checked; return them as tuples."""
    if not isinstance(value, list) or not value:
        raise ParameterError(key, "expected a list of one or more [x, y, width, height] boxes")
    holes = []
    for index, item in enumerate(value, start=1):
        numbers = isinstance(item, (list, tuple)) and len(item) == 4 and all(
            isinstance(entry, (int, float)) and not isinstance(entry, bool) for entry in item)
        if not numbers:
            raise ParameterError(key, f"hole {index} is {item!r}, expected [x, y, width, height] in um")
        hole = tuple(float(entry) for entry in item)
        for name, entry, (low, high) in zip(("x", "y", "width", "height"), hole,
                                            (HOLE_CORNER, HOLE_CORNER, HOLE_SIDES, HOLE_SIDES)):
            if not low <= entry <= high:
                raise ParameterError(key, f"hole {index}: {name} of {entry:g} um lies outside "
                                          f"{low:g} um to {high:g} um")
            if not on_grid(entry, kit.GRID):
                raise ParameterError(key, f"hole {index}: {name} of {entry:g} um is off the "
                                          f"{kit.GRID} um drawing grid")
        check_reach(key, hole[2], hole[3], what=f"hole {index}")
        holes.append(hole)

    for (first, a), (second, b) in combinations(enumerate(holes, start=1), 2):
        gap = separation(a, b)
        if gap < 0:
            raise ParameterError(key, f"holes {first} and {second} overlap")
        if gap < STRIP - 1e-9:
            raise ParameterError(key, f"holes {first} and {second} are {gap:g} um apart, and the "
                                      f"n-well strip between them needs {STRIP:g} um "
                                      f"(diff/tap.20 on both sides of its n+ tap)")
    return holes


def check_reach(key, width, height, what="clear box", kind="deep_nwell"):
    """Refuse a clear box whose centre lies beyond the latch-up reach of the ring's tap."""
    tap, rule, _ = REACH[kind]
    limit = MAX_SHORT_SIDES[kind]
    if min(width, height) > limit + 1e-9:
        raise ParameterError(key, f"{what} of {width:g} um by {height:g} um has its centre "
                                  f"beyond {kit.LATCHUP_REACH:g} um of the {tap} ({rule}), "
                                  f"so its shorter side must be at most {limit:g} um")


class GuardRing:
    """Deep n-well, p+ tap or n-well ring around a clear box, or a deep n-well around
    several p-well holes, with one occupant in each."""

    def __init__(self, params):
        self.params = dict(params)
        self.kind = self.params["type"]
        if self.kind not in KINDS:
            raise ParameterError("guard_ring.type", f"'{self.kind}' is not one of {', '.join(KINDS)}")
        self.holes = None
        if "holes" in self.params:
            self._check_shared()
            return
        width, height = self.params["width"], self.params["height"]
        short_key = "guard_ring.width" if width <= height else "guard_ring.height"
        check_reach(short_key, width, height, kind=self.kind)

        # occupant from its predicted outline, before Magic runs
        for key, room, need in zip(("width", "height"), (width, height), self.occupant_size()):
            if room < need - 1e-9:
                raise ParameterError(f"guard_ring.{key}",
                                     f"{room:g} um cannot hold the {need:.3f} um occupant")

    def _check_shared(self):
        if self.kind != "deep_nwell":
            raise ParameterError("guard_ring.holes", f"holes are drawn in a deep_nwell ring only, "
                                                     f"not in {self.kind}")
        self.holes = check_holes(self.params["holes"])
        need = self.occupant_size()
        for index, (_, _, width, height) in enumerate(self.holes, start=1):
            if width < need[0] - 1e-9 or height < need[1] - 1e-9:
                raise ParameterError("guard_ring.holes",
                                     f"hole {index} of {width:g} um by {height:g} um cannot hold "
                                     f"the {need[0]:.3f} um by {need[1]:.3f} um occupant")

    @classmethod
    def from_file(cls, path):
        # a set that gives holes fails the plain schema on that key alone
        try:
            return cls(load(path, "guard_ring", SCHEMA))
        except ParameterError as error:
            if (error.key, error.message) != ("guard_ring.holes", "unknown key"):
                raise
        return cls(load(path, "guard_ring", SHARED_SCHEMA))

    @property
    def ports(self):
        if self.holes:
            names = [f"{port}{index}" for index in range(1, len(self.holes) + 1)
                     for port in ("D", "G", "S", "B")]
            return tuple(names) + ("VDD",)
        return PORTS[self.kind]

    @property
    def occupant(self):
        return OCCUPANTS[self.kind]

    def occupant_size(self):
        spec = self.occupant
        return dev.outline(spec["w"], spec["l"], spec["fingers"], spec["model"])

    def size(self):
        """Width and height of the cell (um), predicted without drawing it."""
        if self.holes:
            return shared_size(self.holes)
        outer = OUTERS[self.kind]
        return (lay.snap(self.params["width"] + 2 * outer),
                lay.snap(self.params["height"] + 2 * outer))

    # -------------------------------------------------------------------------
    # Drawing
    # -------------------------------------------------------------------------

    @staticmethod
    def draw(cell, x1, y1, x2, y2, kind="deep_nwell"):
        """Draw the ring around the clear box; return the tap rings' outer boxes.

        B is the tap of the devices' body, VDD the n-well of a deep n-well ring.
        """
        def grown(offset):
            return (x1 - offset, y1 - offset, x2 + offset, y2 + offset)

        if kind not in KINDS:
            raise lay.LayoutError(f"ring type '{kind}' is not one of {', '.join(KINDS)}")
        if kind == "ptap":
            lay.tap_ring(cell, kit.PSDM, *grown(PTAP_OUT))
            lay.rect(cell, kit.HVI, *grown(PTAP_OUTER))
            return {"B": grown(PTAP_OUT)}
        if kind == "nwell":
            lay.rect(cell, kit.NWELL, *grown(NWELL_OVER))
            lay.tap_ring(cell, kit.NSDM, *grown(NBODY_OUT))
            lay.rect(cell, kit.HVI, *grown(NWELL_OVER))
            return {"B": grown(NBODY_OUT)}

        lay.rect(cell, kit.DNWELL, *grown(DNWELL_EDGE))
        lay.ring(cell, kit.NWELL, *grown(NWELL_OUT), NWELL_OUT - NWELL_IN)
        lay.rect(cell, kit.HVI, *grown(OUTER))

        taps = {"B": grown(PTAP_OUT), "VDD": grown(NTAP_OUT)}
        lay.tap_ring(cell, kit.PSDM, *taps["B"])
        lay.tap_ring(cell, kit.NSDM, *taps["VDD"])
        return taps

    @staticmethod
    def draw_shared(cell, holes):
        """Draw one deep n-well around the clear boxes (x, y, width, height); return the taps.

        B1, B2 ... are the outer boxes of the holes' p+ tap rings, in the order given,
        and VDD that of the n+ tap ring around the first hole.
        """
        def grown(box, offset):
            x1, y1, x2, y2 = box
            return (x1 - offset, y1 - offset, x2 + offset, y2 + offset)

        def region(boxes):
            return db.Region([lay.um_box(*box) for box in boxes]).merged()

        boxes = [(x, y, lay.snap(x + w), lay.snap(y + h)) for x, y, w, h in holes]
        outline = holes_box(holes)
        lay.rect(cell, kit.DNWELL, *grown(outline, DNWELL_EDGE))
        lay.rect(cell, kit.HVI, *grown(outline, OUTER))
        wells = region([grown(outline, NWELL_OUT)]) - region([grown(box, NWELL_IN) for box in boxes])
        cell.shapes(lay.layer(cell.layout(), kit.NWELL)).insert(wells)

        taps = {}
        for index, box in enumerate(boxes, start=1):
            taps[f"B{index}"] = grown(box, PTAP_OUT)
            lay.tap_ring(cell, kit.PSDM, *taps[f"B{index}"])
        draw_strips(cell, [grown(box, STRIP_NTAP_OUT) for box in boxes])
        taps["VDD"] = grown(boxes[0], STRIP_NTAP_OUT)
        return taps

    # -------------------------------------------------------------------------
    # Views
    # -------------------------------------------------------------------------

    def subckt(self, name="guard_ring"):
        occupant = self.occupant
        if self.holes:
            lines = [netlist.mosfet(f"occupant{index}", f"D{index}", f"G{index}", f"S{index}",
                                    f"B{index}", occupant["model"],
                                    occupant["w"] * occupant["fingers"], occupant["l"],
                                    occupant["fingers"])
                     for index in range(1, len(self.holes) + 1)]
            return netlist.subckt(name, self.ports, lines)
        line = netlist.mosfet("occupant", "D", "G", "S", "B", occupant["model"],
                              occupant["w"] * occupant["fingers"], occupant["l"],
                              occupant["fingers"])
        return netlist.subckt(name, self.ports, [line])

    def build(self, out_dir, name="guard_ring"):
        layout = lay.new_layout()
        spec = self.occupant
        occupant = dev.generate(layout, spec["w"], spec["l"], spec["fingers"], out_dir,
                                model=spec["model"])
        size_x = occupant.bbox[2] - occupant.bbox[0]
        size_y = occupant.bbox[3] - occupant.bbox[1]
        predicted = self.occupant_size()
        if max(abs(size_x - predicted[0]), abs(size_y - predicted[1])) > 1e-6:
            raise lay.LayoutError(f"{occupant.cell.name}: drawn {size_x:.3f} um by {size_y:.3f} um, "
                                  f"predicted {predicted[0]:.3f} um by {predicted[1]:.3f} um")

        cell = layout.create_cell(name)
        if self.holes:
            self._occupy_holes(cell, occupant)
            return lay.write_views(layout, self.subckt(name), out_dir, name)
        width, height = self.params["width"], self.params["height"]
        dx, dy = dev.place(cell, occupant, lay.snap((width - size_x) / 2), lay.snap((height - size_y) / 2))
        taps = self.draw(cell, 0.0, 0.0, width, height, self.kind)

        for port, box in taps.items():
            x1, y1, x2, y2 = box
            lay.pin(cell, kit.MET1, port, x1, y1, x2, y1 + TAP_WIDTH)
        terminals = {"S": occupant.sources[0], "D": occupant.drains[0], "G": occupant.gates[0]}
        for port, (x1, y1, x2, y2) in terminals.items():
            lay.pin(cell, kit.MET1, port, x1 + dx, y1 + dy, x2 + dx, y2 + dy)

        return lay.write_views(layout, self.subckt(name), out_dir, name)

    def _occupy_holes(self, cell, occupant):
        """An occupant centred in every hole, and the ports of each hole."""
        size_x = occupant.bbox[2] - occupant.bbox[0]
        size_y = occupant.bbox[3] - occupant.bbox[1]
        taps = self.draw_shared(cell, self.holes)
        for index, (x, y, width, height) in enumerate(self.holes, start=1):
            dx, dy = dev.place(cell, occupant, lay.snap(x + (width - size_x) / 2),
                               lay.snap(y + (height - size_y) / 2))
            terminals = {"S": occupant.sources[0], "D": occupant.drains[0], "G": occupant.gates[0]}
            for port, (x1, y1, x2, y2) in terminals.items():
                lay.pin(cell, kit.MET1, f"{port}{index}", x1 + dx, y1 + dy, x2 + dx, y2 + dy)
        for port, (x1, y1, x2, y2) in taps.items():
            lay.pin(cell, kit.MET1, port, x1, y1, x2, y1 + TAP_WIDTH)
