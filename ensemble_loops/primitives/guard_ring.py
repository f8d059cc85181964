# -----------------------------------------------------------------------------
# guard_ring.py   Deep n-well guard ring
# -----------------------------------------------------------------------------

from ..flow import device as dev
from ..flow import kit
from ..flow import layout as lay
from ..flow import netlist
from ..flow.params import Field, ParameterError, load

SCHEMA = {
    "type":   Field(str, choices=("deep_nwell",)),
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

KINDS = ("deep_nwell", "ptap", "nwell")
OUTERS = {"deep_nwell": OUTER, "ptap": PTAP_OUTER, "nwell": NWELL_OVER}

# The centre of the clear box is the point farthest from the p+ tap, and a
# device inside covers it, so the shorter side sets the latch-up reach.
MAX_SHORT_SIDE = round(2 * (kit.LATCHUP_REACH - CUT_IN), 6)

# LVS fails a cell without devices, so the ring's own view encloses one small
# loop device whose body is the isolated p-well. It is 1.45 um by 1.65 um,
# which sets the lower limit of width and height.
OCCUPANT = {"w": 1.0, "l": 0.5, "fingers": 1}


def check_reach(key, width, height, what="clear box"):
    """Refuse a clear box whose centre lies beyond the p+ tap's latch-up reach."""
    if min(width, height) > MAX_SHORT_SIDE + 1e-9:
        raise ParameterError(key, f"{what} of {width:g} um by {height:g} um has its centre "
                                  f"beyond {kit.LATCHUP_REACH:g} um of the p+ tap (LU.2.1), "
                                  f"so its shorter side must be at most {MAX_SHORT_SIDE:g} um")


class GuardRing:
    """Deep n-well, n-well ring with n+ tap, and p+ tap of the isolated p-well."""

    ports = ("D", "G", "S", "B", "VDD")

    def __init__(self, params):
        self.params = dict(params)
        width, height = self.params["width"], self.params["height"]
        check_reach("guard_ring.width" if width <= height else "guard_ring.height", width, height)

    @classmethod
    def from_file(cls, path):
        return cls(load(path, "guard_ring", SCHEMA))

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
        occupant = netlist.mosfet("occupant", "D", "G", "S", "B", kit.NFET_5V,
                                  OCCUPANT["w"] * OCCUPANT["fingers"], OCCUPANT["l"],
                                  OCCUPANT["fingers"])
        return netlist.subckt(name, self.ports, [occupant])

    def build(self, out_dir, name="guard_ring"):
        layout = lay.new_layout()
        occupant = dev.generate(layout, OCCUPANT["w"], OCCUPANT["l"], OCCUPANT["fingers"], out_dir)
        width, height = self.params["width"], self.params["height"]
        size_x = occupant.bbox[2] - occupant.bbox[0]
        size_y = occupant.bbox[3] - occupant.bbox[1]
        for key, room, need in (("width", width, size_x), ("height", height, size_y)):
            if room < need:
                raise lay.LayoutError(f"guard_ring.{key}: {room} um cannot hold the {need:.2f} um device")

        cell = layout.create_cell(name)
        dx, dy = dev.place(cell, occupant, lay.snap((width - size_x) / 2), lay.snap((height - size_y) / 2))
        taps = self.draw(cell, 0.0, 0.0, width, height)

        for port, box in taps.items():
            x1, y1, x2, y2 = box
            lay.pin(cell, kit.MET1, port, x1, y1, x2, y1 + TAP_WIDTH)
        terminals = {"S": occupant.sources[0], "D": occupant.drains[0], "G": occupant.gates[0]}
        for port, (x1, y1, x2, y2) in terminals.items():
            lay.pin(cell, kit.MET1, port, x1 + dx, y1 + dy, x2 + dx, y2 + dy)

        return lay.write_views(layout, self.subckt(name), out_dir, name)
