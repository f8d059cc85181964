# -----------------------------------------------------------------------------
# centroid_check.py   Centroids of array groups, read from the drawing
# -----------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass, field

import klayout.db as db

from . import kit
from .ring_check import FAILED, PASSED, UNUSABLE, UnusableLayout, count, read_top

CONDUCTORS = ("DIFF", "TAP", "POLY", "LICON", "LI", "MCON", "MET1", "VIA1", "MET2", "VIA2",
              "MET3")
IMPLANTS = {"pfet": "PSDM", "nfet": "NSDM"}

# contact and via stack, lower layer first
STACK = (("POLY", "LICON"), ("TAP", "LICON"), ("LICON", "LI"), ("LI", "MCON"),
         ("MCON", "MET1"), ("MET1", "VIA1"), ("VIA1", "MET2"), ("MET2", "VIA2"),
         ("VIA2", "MET3"))

METALS = {kit.MET1: "MET1", kit.MET2: "MET2", kit.MET3: "MET3"}


# -----------------------------------------------------------------------------
# Extraction
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Net:
    key: int              # cluster of the extracted net
    label: str            # pin label, or empty


@dataclass
class Transistor:
    source: Net
    gate: Net
    drain: Net
    x: float              # gate centre (um)
    y: float


def flattened(layout, top):
    """One cell holding the merged shapes of every level, and the labels of the top cell."""
    flat = db.Layout()
    flat.dbu = layout.dbu
    cell = flat.create_cell(top.name)
    names = CONDUCTORS + tuple(IMPLANTS.values())
    for name in names:
        pair = getattr(kit, name)
        target = cell.shapes(flat.layer(*pair))
        index = layout.find_layer(*pair)
        if index is not None:
            target.insert(db.Region(top.begin_shapes_rec(index)).merged())
    for pair in (kit.LABEL[metal] for metal in METALS):
        target = cell.shapes(flat.layer(*pair))
        index = layout.find_layer(*pair)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                target.insert(shape.text)
    return flat, cell


def extract(flat, cell):
    """Every MOS gate as one transistor, with the nets of its terminals."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, cell, []))
    names = CONDUCTORS + tuple(IMPLANTS.values())
    layers = {name: l2n.make_layer(flat.layer(*getattr(kit, name)), name.lower())
              for name in names}
    labels = {metal: l2n.make_text_layer(flat.layer(*kit.LABEL[metal]), f"{name.lower()}_label")
              for metal, name in METALS.items()}

    # one device a gate shape, none combined
    gates = layers["DIFF"] & layers["POLY"]
    terminals = layers["DIFF"] - layers["POLY"]
    for kind, implant in IMPLANTS.items():
        gate = gates & layers[implant]
        source_drain = terminals & layers[implant]
        l2n.register(gate, f"{kind}_gate")
        l2n.register(source_drain, f"{kind}_sd")
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor(kind),
                            {"SD": source_drain, "G": gate, "P": layers["POLY"]})
        l2n.connect(source_drain)
        l2n.connect(source_drain, layers["LICON"])

    # connectivity
    for name in CONDUCTORS:
        l2n.connect(layers[name])
    for lower, upper in STACK:
        l2n.connect(layers[lower], layers[upper])
    for metal, text in labels.items():
        l2n.connect(layers[METALS[metal]], text)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(cell.name)
    if circuit is None:
        return [], set()

    def net_of(device, terminal):
        net = device.net_for_terminal(terminal)
        if net is None:
            raise RuntimeError(f"a device at {device.trans.disp} um has no {terminal} net")
        return Net(net.cluster_id, net.name or "")

    # KLayout places a MOS device at the centre of its gate's bounding box.
    found = []
    for device in circuit.each_device():
        centre = device.trans.disp
        found.append(Transistor(net_of(device, "S"), net_of(device, "G"), net_of(device, "D"),
                                centre.x, centre.y))
    return found, {net.name for net in circuit.each_net() if net.name}


# -----------------------------------------------------------------------------
# Groups of the array
# -----------------------------------------------------------------------------

@dataclass
class Group:
    gate: Net
    drain: Net
    points: list = field(default_factory=list)

    def name(self):
        gate = f"gate {self.gate.label}" if self.gate.label else "an unlabelled gate"
        drain = f"drain {self.drain.label}" if self.drain.label else "an unlabelled drain"
        return f"{count(len(self.points), 'unit')} on {gate} and {drain}"

    def verb(self):
        return "lies" if len(self.points) == 1 else "lie"

    def centroid(self):
        return tuple(sum(point[axis] for point in self.points) / len(self.points)
                     for axis in (0, 1))


def select(transistors, nets, supply):
    """Units grouped by (gate, drain) nets, and the dummies.

    A unit has one source or drain on the supply and its gate or its other
    source or drain on a named net. That other terminal is its drain. A
    dummy has every terminal on the supply.
    """
    groups, dummies = {}, []
    for device in transistors:
        ends = (device.source, device.drain)
        if all(net.label == supply for net in ends + (device.gate,)):
            dummies.append(device)
            continue
        on_supply = [net.label == supply for net in ends]
        if not any(on_supply):
            continue
        drain = ends[1] if on_supply[0] else ends[0]
        if device.gate.label in nets or drain.label in nets:
            group = groups.setdefault((device.gate.key, drain.key), Group(device.gate, drain))
            group.points.append((device.x, device.y))
    order = sorted(groups.values(), key=lambda group: (group.gate.label, group.drain.label,
                                                       len(group.points)))
    return order, dummies


def array_centre(groups):
    points = [point for group in groups for point in group.points]
    return tuple((min(point[axis] for point in points) + max(point[axis] for point in points)) / 2
                 for axis in (0, 1))


def allowance(group, slots, centre):
    """Offset in each axis that the count cannot avoid, from the slot nearest the centre (um)."""
    units = len(group.points)
    if units % 2 == 0:
        return (0.0, 0.0)
    return tuple(min(abs(slot[axis] - centre[axis]) for slot in slots) / units for axis in (0, 1))


def pair_allowance(first, second, first_allowed, second_allowed):
    """Gap allowed between two centred groups in one axis (um).

    A group of one unit takes the slot nearest the centre. In an array
    turned through 180 degrees about its centre, the odd unit of a larger odd
    group then takes that slot's twin, on the other side, so such a pair may
    lie apart by the sum. Any other pair can share a side.
    """
    if (len(first.points) == 1) != (len(second.points) == 1):
        return first_allowed + second_allowed
    return max(first_allowed, second_allowed)


# -----------------------------------------------------------------------------
# One GDS
# -----------------------------------------------------------------------------

@dataclass
class Result:
    cell: str
    groups: int
    units: int
    dummies: int
    off: list             # lines of groups off the centre, worst first
    apart: list           # lines of pairs of centred groups apart, worst first
    within: list          # lines of groups on the centre
    members: list         # (gate label, drain label, units) of every group

    def summary(self):
        if self.off or self.apart:
            parts = []
            if self.off:
                parts.append(f"{len(self.off)} of {count(self.groups, 'group')} off the array "
                             "centre")
            if self.apart:
                parts.append(f"{count(len(self.apart), 'pair')} of groups apart")
            return f"centroid_check: {self.cell} fails: {', '.join(parts)}"
        dummies = "1 dummy" if self.dummies == 1 else f"{self.dummies} dummies"
        return (f"centroid_check: {self.cell}: {count(self.groups, 'group')}, "
                f"{count(self.units, 'unit')}, {dummies}")


def um(value):
    return f"{round(value, 3) + 0.0:.3f} um"


def judged(cell, groups, dbu):
    """Lines of the groups off the centre, of centred pairs apart, and of the rest."""
    slots = [point for group in groups for point in group.points]
    centre = array_centre(groups)
    limit = dbu + 1e-9
    off, apart, within, centred = [], [], [], []
    for group in groups:
        found = group.centroid()
        offset = [found[axis] - centre[axis] for axis in (0, 1)]
        allowed = allowance(group, slots, centre)
        excess = max(abs(offset[axis]) - allowed[axis] for axis in (0, 1))
        where = (f"centroid_check: {cell}: {group.name()} {group.verb()} {um(offset[0])} in x "
                 f"and {um(offset[1])} in y from the array centre")
        if excess > limit:
            off.append((-excess, f"{where}, where {um(allowed[0])} and {um(allowed[1])} "
                                 "are allowed"))
        else:
            within.append(f"{where}, within {um(allowed[0])} and {um(allowed[1])}")
            centred.append((group, found, allowed))

    # Centred odd groups may still sit on opposite sides of the centre.
    for index, (first, at, first_allowed) in enumerate(centred):
        for second, to, second_allowed in centred[index + 1:]:
            gap = [at[axis] - to[axis] for axis in (0, 1)]
            allowed = [pair_allowance(first, second, first_allowed[axis], second_allowed[axis])
                       for axis in (0, 1)]
            excess = max(abs(gap[axis]) - allowed[axis] for axis in (0, 1))
            if excess > limit:
                apart.append((-excess, f"centroid_check: {cell}: {first.name()} {first.verb()} "
                                       f"{um(gap[0])} in x and {um(gap[1])} in y from "
                                       f"{second.name()}, where {um(allowed[0])} and "
                                       f"{um(allowed[1])} are allowed"))
    return ([line for _, line in sorted(off)], [line for _, line in sorted(apart)], within)


def check_file(path, nets, supply):
    layout, top = read_top(path)
    try:
        transistors, labels = extract(*flattened(layout, top))
    except RuntimeError as error:
        raise UnusableLayout(f"{path}: extraction failed ({str(error).strip()})")
    if not labels:
        raise UnusableLayout(f"{path}: cell {top.name} has no labelled net")
    for net in [supply] + list(nets):
        if net not in labels:
            raise UnusableLayout(f"{path}: cell {top.name} has no net labelled {net}")

    groups, dummies = select(transistors, set(nets), supply)
    if not groups:
        raise UnusableLayout(f"{path}: cell {top.name} has no unit with a source or drain on "
                             f"{supply} and its gate or drain on {' or '.join(nets)}")
    off, apart, within = judged(top.name, groups, layout.dbu)
    members = [(group.gate.label, group.drain.label, len(group.points)) for group in groups]
    return Result(top.name, len(groups), sum(len(group.points) for group in groups),
                  len(dummies), off, apart, within, members)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ensemble_loops.flow.centroid_check",
                                     description="Hold the centroid of every group of array "
                                                 "units on the centre of the array, read from "
                                                 "the drawn layout.")
    parser.add_argument("gds", nargs="+", help="GDS file with one top cell")
    parser.add_argument("--net", action="append", required=True,
                        help="labelled net that selects units by their gate or drain "
                             "(repeatable)")
    parser.add_argument("--supply", default="VDD",
                        help="labelled net of the unit sources and of the dummies (VDD)")
    parser.add_argument("--verbose", "-v", action="store_true",
                        help="print the offset of every group, centred ones too")
    args = parser.parse_args(argv)

    status = PASSED
    for path in args.gds:
        try:
            result = check_file(path, args.net, args.supply)
        except UnusableLayout as error:
            print(f"centroid_check: {error}", file=sys.stderr)
            status = UNUSABLE
            continue
        for line in result.off + result.apart + (result.within if args.verbose else []):
            print(line)
        print(result.summary())
        if result.off or result.apart:
            status = max(status, FAILED)
    return status


if __name__ == "__main__":
    sys.exit(main())
