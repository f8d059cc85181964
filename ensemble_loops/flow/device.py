# -----------------------------------------------------------------------------
# device.py   Generated MOS device and its terminals
# -----------------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import kit
from . import layout as lay
from .magic import draw_device


@dataclass
class Device:
    """A flat device cell with its source/drain strips and gate contacts (um)."""

    cell: object
    bbox: tuple
    diff: tuple
    strips: list = field(default_factory=list)
    gates: list = field(default_factory=list)

    @property
    def sources(self):
        return self.strips[0::2]

    @property
    def drains(self):
        return self.strips[1::2]


# strip along L, sides, bottom and top of the outline around the diffusion
OUTLINES = {
    kit.NFET_5V: (kit.NFET_5V_SD, kit.NFET_5V_EDGE, kit.NFET_5V_EDGE, kit.NFET_5V_TOP),
    kit.PFET_5V: (kit.PFET_5V_SD, kit.PFET_5V_EDGE, kit.PFET_5V_BOTTOM, kit.PFET_5V_TOP),
}
PREFIXES = {kit.NFET_5V: "nfet5", kit.PFET_5V: "pfet5"}


def known(model):
    if model not in OUTLINES:
        raise lay.LayoutError(f"no generator outline for device model '{model}'")
    return OUTLINES[model]


def outline(w, l, fingers, model=kit.NFET_5V):
    """Width and height of the generated device (um), before it is drawn."""
    strip, side, bottom, top = known(model)
    if model == kit.PFET_5V and l < kit.PFET_5V_SHORT:
        raise lay.LayoutError(f"no outline for a pfet with L = {l:g} um, whose gate contact "
                              "is wider than its diffusion")

    # narrow fingers
    if model == kit.PFET_5V and w < kit.PFET_5V_OUTLINE_W - 1e-9:
        side = kit.PFET_5V_NARROW_EDGE
    if model == kit.NFET_5V and w < kit.NFET_5V_OUTLINE_W - 1e-9:
        bottom += (kit.NFET_5V_OUTLINE_W - w) / 2
    diffusion = fingers * l + (fingers + 1) * strip
    return lay.snap(diffusion + 2 * side), lay.snap(w + bottom + top)


def variant_name(w, l, fingers, model=kit.NFET_5V):
    def text(value):
        return f"{value:g}".replace(".", "p")
    known(model)
    return f"{PREFIXES[model]}_w{text(w)}_l{text(l)}_nf{fingers}"


def generate(layout, w, l, fingers, build_dir, model=kit.NFET_5V):
    """Draw one 5 V device variant with Magic and copy it into layout."""
    name = variant_name(w, l, fingers, model)
    existing = layout.cell(name)
    if existing is not None:
        return analyse(existing)

    params = {"w": w, "l": l, "nf": fingers, "m": 1, "guard": 0, "topc": 1, "botc": 0,
              "full_metal": 1, "diffcov": 100, "polycov": 100}
    run_dir = Path(build_dir) / "magic" / name
    gds = draw_device(model, name, params, run_dir)

    device_gds = Path(build_dir) / "devices" / f"{name}.gds"
    device_gds.parent.mkdir(parents=True, exist_ok=True)
    device_gds.write_bytes(gds.read_bytes())
    cell = lay.import_gds(layout, device_gds, name)
    return analyse(cell)


def analyse(cell):
    """Find the diffusion, source/drain metal strips and gate contact metal."""
    diff = lay.region(cell, kit.DIFF)
    if diff.count() != 1:
        raise lay.LayoutError(f"{cell.name}: expected one diffusion, found {diff.count()}")
    diff_box = diff.bbox()
    metal = lay.region(cell, kit.MET1)

    strips, gates = [], []
    for polygon in metal.each():
        box = polygon.bbox()
        if box.bottom >= diff_box.top:
            gates.append(box)
        elif box.overlaps(diff_box):
            strips.append(box)
    if len(strips) < 2 or not gates:
        raise lay.LayoutError(f"{cell.name}: terminals not found in metal 1")

    def um(box):
        return (box.left * lay.DBU, box.bottom * lay.DBU, box.right * lay.DBU, box.top * lay.DBU)

    strips.sort(key=lambda box: box.left)
    gates.sort(key=lambda box: box.left)
    return Device(cell=cell, bbox=lay.bbox_um(cell), diff=um(diff_box),
                  strips=[um(box) for box in strips], gates=[um(box) for box in gates])


def place(parent, device, x, y):
    """Instance the device cell with its lower-left bbox corner at (x, y)."""
    dx = x - device.bbox[0]
    dy = y - device.bbox[1]
    parent.insert(db.CellInstArray(device.cell.cell_index(),
                                   db.Trans(db.Vector(lay.to_dbu(dx), lay.to_dbu(dy)))))
    return dx, dy
