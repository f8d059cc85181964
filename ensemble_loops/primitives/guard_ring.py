# -----------------------------------------------------------------------------
# guard_ring.py   Guard rings of the 5 V devices
# -----------------------------------------------------------------------------

from ..flow import device as dev
from ..flow import kit
from ..flow import layout as lay
from ..flow import netlist
from ..flow.params import Field, ParameterError, load

KINDS = ("deep_nwell", "ptap", "nwell")

SCHEMA = {
    "type":   Field(str, choices=KINDS),
    "width":  Field(float, low=2.0, high=400.0, grid=kit.GRID),
    "height": Field(float, low=2.0, high=400.0, grid=kit.GRID),
}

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

# p+ tap ring of nfets on the substrate
PTAP_OUTER  = PTAP_OUT + kit.IMPLANT_OVER_TAP

# n-well over pfets, closed by its n+ tap ring
NBODY_IN    = INNER_GAP
NBODY_OUT   = NBODY_IN + TAP_WIDTH
NWELL_OVER  = NBODY_OUT + kit.NWELL_OVER_HV_TAP
NCUT_IN     = NBODY_IN + (TAP_WIDTH - kit.CONTACT) / 2  # n+ tap contacts

OUTERS = {"deep_nwell": OUTER, "ptap": PTAP_OUTER, "nwell": NWELL_OVER}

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


def check_reach(key, width, height, what="clear box", kind="deep_nwell"):
    """Refuse a clear box whose centre lies beyond the latch-up reach of the ring's tap."""
    tap, rule, _ = REACH[kind]
    limit = MAX_SHORT_SIDES[kind]
    if min(width, height) > limit + 1e-9:
        raise ParameterError(key, f"{what} of {width:g} um by {height:g} um has its centre "
                                  f"beyond {kit.LATCHUP_REACH:g} um of the {tap} ({rule}), "
                                  f"so its shorter side must be at most {limit:g} um")


class GuardRing:
    """Deep n-well, p+ tap or n-well ring around a clear box, with one occupant."""

    def __init__(self, params):
        self.params = dict(params)
        self.kind = self.params["type"]
        if self.kind not in KINDS:
            raise ParameterError("guard_ring.type", f"'{self.kind}' is not one of {', '.join(KINDS)}")
        width, height = self.params["width"], self.params["height"]
        short_key = "guard_ring.width" if width <= height else "guard_ring.height"
        check_reach(short_key, width, height, kind=self.kind)

        # occupant from its predicted outline, before Magic runs
        for key, room, need in zip(("width", "height"), (width, height), self.occupant_size()):
            if room < need - 1e-9:
                raise ParameterError(f"guard_ring.{key}",
                                     f"{room:g} um cannot hold the {need:.3f} um occupant")

    @classmethod
    def from_file(cls, path):
        return cls(load(path, "guard_ring", SCHEMA))

    @property
    def ports(self):
        return PORTS[self.kind]

    @property
    def occupant(self):
        return OCCUPANTS[self.kind]

    def occupant_size(self):
        spec = self.occupant
        return dev.outline(spec["w"], spec["l"], spec["fingers"], spec["model"])

    def size(self):
        """Width and height of the cell (um), predicted without drawing it."""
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

    # -------------------------------------------------------------------------
    # Views
    # -------------------------------------------------------------------------

    def subckt(self, name="guard_ring"):
        occupant = self.occupant
        line = netlist.mosfet("occupant", "D", "G", "S", "B", occupant["model"],
                              occupant["w"] * occupant["fingers"], occupant["l"],
                              occupant["fingers"])
        return netlist.subckt(name, self.ports, [line])

    def build(self, out_dir, name="guard_ring"):
        layout = lay.new_layout()
        spec = self.occupant
        occupant = dev.generate(layout, spec["w"], spec["l"], spec["fingers"], out_dir,
                                model=spec["model"])
        width, height = self.params["width"], self.params["height"]
        size_x = occupant.bbox[2] - occupant.bbox[0]
        size_y = occupant.bbox[3] - occupant.bbox[1]
        predicted = self.occupant_size()
        if max(abs(size_x - predicted[0]), abs(size_y - predicted[1])) > 1e-6:
            raise lay.LayoutError(f"{occupant.cell.name}: drawn {size_x:.3f} um by {size_y:.3f} um, "
                                  f"predicted {predicted[0]:.3f} um by {predicted[1]:.3f} um")

        cell = layout.create_cell(name)
        dx, dy = dev.place(cell, occupant, lay.snap((width - size_x) / 2), lay.snap((height - size_y) / 2))
        taps = self.draw(cell, 0.0, 0.0, width, height, self.kind)

        for port, box in taps.items():
            x1, y1, x2, y2 = box
            lay.pin(cell, kit.MET1, port, x1, y1, x2, y1 + TAP_WIDTH)
        terminals = {"S": occupant.sources[0], "D": occupant.drains[0], "G": occupant.gates[0]}
        for port, (x1, y1, x2, y2) in terminals.items():
            lay.pin(cell, kit.MET1, port, x1 + dx, y1 + dy, x2 + dx, y2 + dy)

        return lay.write_views(layout, self.subckt(name), out_dir, name)
