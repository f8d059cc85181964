# -----------------------------------------------------------------------------
# ring_check.py   MOS devices inside guard rings of their kind
# -----------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import kit

PASSED, FAILED, UNUSABLE = 0, 1, 2

# HEADER record that opens every GDS stream
GDS_HEADER = b"\x00\x06\x00\x02"

# -----------------------------------------------------------------------------
# Messages, in the order the requirements are tried
# -----------------------------------------------------------------------------

SUBSTRATE_NFET = ("is not inside a closed p+ tap ring",)

DEEP_NWELL_NFET = (
    "is not inside a closed p+ tap ring",
    "has its p+ tap ring outside its deep n-well",
    "has its p+ tap ring outside its own p-well",
    "has no closed n+ tap ring around its p+ tap ring",
    "has no n-well ring under the n+ tap ring around it",
    "has no n-well ring on the edge of its deep n-well",
)

PFET = (
    "is not inside a closed n+ tap ring",
    "has its n+ tap ring outside the n-well that covers it",
)


class UnusableLayout(RuntimeError):
    """A GDS that cannot be checked at all."""


# -----------------------------------------------------------------------------
# Shapes of one cell
# -----------------------------------------------------------------------------

def covers(outer, inner):
    return (inner - outer).is_empty()


def merged(region):
    """Merged so that shapes meeting only at a corner stay apart."""
    # KLayout's default merge joins shapes that touch at a single point, so four
    # tap strips meeting corner to corner would come out as a closed ring.
    region.min_coherence = True
    return region.merged(True, 0)


@dataclass
class Ring:
    """A merged tap polygon with at least one hole."""

    shape: db.Region
    hull: db.Region
    holes: list

    @classmethod
    def from_polygon(cls, polygon):
        holes = [db.Region(db.Polygon(list(polygon.each_point_hole(index))))
                 for index in range(polygon.holes())]
        hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
        return cls(db.Region(polygon), hull, holes)

    def encloses(self, region):
        return any(covers(hole, region) for hole in self.holes)


def closed_rings(region):
    return [Ring.from_polygon(polygon) for polygon in merged(region).each() if polygon.holes()]


@dataclass
class Device:
    kind: str             # nfet or pfet
    body: str             # substrate, deep_nwell or nwell
    diffusion: db.Region
    x: float              # centre of the diffusion (um)
    y: float

    def where(self):
        return f"{self.kind} at ({self.x:.3f}, {self.y:.3f}) um"


@dataclass
class Cell:
    name: str
    layers: dict
    dbu: float
    p_rings: list = field(default_factory=list)
    n_rings: list = field(default_factory=list)

    @classmethod
    def flattened(cls, top):
        layout = top.layout()
        layers = {}
        for name in ("DIFF", "TAP", "POLY", "NWELL", "DNWELL", "PSDM", "NSDM"):
            number, datatype = getattr(kit, name)
            index = layout.find_layer(number, datatype)
            shapes = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
            layers[name] = merged(shapes)
        # isolated p-wells: deep n-well that no n-well covers, one polygon each
        layers["PWELL"] = merged(layers["DNWELL"] - layers["NWELL"])
        cell = cls(top.name, layers, layout.dbu)
        cell.p_rings = closed_rings(layers["TAP"] & layers["PSDM"])
        cell.n_rings = closed_rings(layers["TAP"] & layers["NSDM"])
        return cell

    def overlaps(self, name, region):
        return not (self.layers[name] & region).is_empty()

    def edge_band(self, well):
        """The band that n-well must cover across a deep n-well's edge."""
        # Magic's deck builds the same band with square corners (nwell.5a)
        outside = int(round(kit.NWELL_OVER_DNWELL / self.dbu))
        inside = int(round(kit.NWELL_INTO_DNWELL / self.dbu))
        return well.sized(outside) - well.sized(-inside)

    def devices(self, dbu):
        """Every diffusion crossed by poly, with its kind; and the ones that have none."""
        poly = self.layers["POLY"]
        found, unknown = [], []
        for polygon in self.layers["DIFF"].overlapping(poly).each():
            diffusion = db.Region(polygon)
            centre = polygon.bbox().center()
            x, y = centre.x * dbu, centre.y * dbu
            terminals = diffusion - poly
            p_type = covers(self.layers["PSDM"], terminals)
            n_type = covers(self.layers["NSDM"], terminals)
            in_nwell = covers(self.layers["NWELL"], diffusion)
            in_deep = covers(self.layers["DNWELL"], diffusion)

            if p_type == n_type:
                unknown.append((x, y, "device", "has no single implant (p+ or n+) over its "
                                                "source and drain"))
            elif p_type and not in_nwell:
                unknown.append((x, y, "pfet", "is not inside an n-well"))
            elif p_type:
                found.append(Device("pfet", "nwell", diffusion, x, y))
            elif self.overlaps("NWELL", diffusion):
                unknown.append((x, y, "nfet", "lies in an n-well"))
            elif in_deep:
                found.append(Device("nfet", "deep_nwell", diffusion, x, y))
            elif self.overlaps("DNWELL", diffusion):
                unknown.append((x, y, "nfet", "lies across a deep n-well edge"))
            else:
                found.append(Device("nfet", "substrate", diffusion, x, y))
        return found, unknown

    # -------------------------------------------------------------------------
    # Requirements of each device kind
    # -------------------------------------------------------------------------

    def substrate_nfet(self, device):
        if any(ring.encloses(device.diffusion) for ring in self.p_rings):
            return None
        return SUBSTRATE_NFET[0]

    def deep_nwell_nfet(self, device):
        """A p+ ring in the device's own p-well, inside an n+ ring on the deep n-well's edge."""
        well = self.layers["DNWELL"].interacting(device.diffusion)
        own_pwell = self.layers["PWELL"].interacting(device.diffusion)
        band = self.edge_band(well)
        reached = 0
        for p_ring in self.p_rings:
            if not p_ring.encloses(device.diffusion):
                continue
            reached = max(reached, 1)
            if not covers(well, p_ring.shape):
                continue
            reached = max(reached, 2)
            if not covers(own_pwell, p_ring.shape):
                continue
            reached = max(reached, 3)
            for n_ring in self.n_rings:
                if not n_ring.encloses(p_ring.hull):
                    continue
                reached = max(reached, 4)
                if not covers(self.layers["NWELL"], n_ring.shape):
                    continue
                reached = 5
                if covers(self.layers["NWELL"].interacting(n_ring.shape), band):
                    return None
        return DEEP_NWELL_NFET[reached]

    def pfet(self, device):
        """An n+ ring in the n-well that covers the device."""
        well = self.layers["NWELL"].interacting(device.diffusion)
        reached = 0
        for n_ring in self.n_rings:
            if not n_ring.encloses(device.diffusion):
                continue
            reached = 1
            if covers(well, n_ring.shape):
                return None
        return PFET[reached]

    def missing(self, device):
        rules = {"substrate": self.substrate_nfet, "deep_nwell": self.deep_nwell_nfet,
                 "nwell": self.pfet}
        return rules[device.body](device)


# -----------------------------------------------------------------------------
# One GDS
# -----------------------------------------------------------------------------

@dataclass
class Result:
    cell: str
    devices: int
    p_rings: int
    n_rings: int
    failures: list        # (x, y, line), in position order

    def summary(self):
        if self.failures:
            return (f"ring_check: {self.cell} fails: {len(self.failures)} of {self.devices} "
                    "devices outside a ring of their kind")
        return (f"ring_check: {self.cell}: {count(self.devices, 'device')}, "
                f"{count(self.p_rings, 'p+ tap ring')}, {count(self.n_rings, 'n+ tap ring')}")


def count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def read_top(path):
    """The single top cell of a GDS file, or UnusableLayout naming the file."""
    path = Path(path)
    if not path.is_file():
        raise UnusableLayout(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise UnusableLayout(f"{path}: empty file")
    with open(path, "rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise UnusableLayout(f"{path}: not a GDS stream file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).split(", in file:")[0].strip() or type(error).__name__
        raise UnusableLayout(f"{path}: unreadable GDS ({reason})")

    tops = layout.top_cells()
    if not tops:
        raise UnusableLayout(f"{path}: no cells")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise UnusableLayout(f"{path}: {len(tops)} top cells ({names}), one expected")
    return layout, tops[0]


def check_file(path):
    layout, top = read_top(path)
    cell = Cell.flattened(top)
    devices, unknown = cell.devices(layout.dbu)
    if not devices and not unknown:
        raise UnusableLayout(f"{path}: cell {top.name} has no MOS device")

    failures = [(x, y, f"{kind} at ({x:.3f}, {y:.3f}) um {reason}")
                for x, y, kind, reason in unknown]
    for device in devices:
        reason = cell.missing(device)
        if reason:
            failures.append((device.x, device.y, f"{device.where()} {reason}"))
    failures.sort()
    return Result(top.name, len(devices) + len(unknown), len(cell.p_rings), len(cell.n_rings),
                  failures)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ensemble_loops.flow.ring_check",
                                     description="Require every MOS device to lie inside the "
                                                 "guard ring of its kind.")
    parser.add_argument("gds", nargs="+", help="GDS file with one top cell")
    args = parser.parse_args(argv)
    return check_files("ring_check", check_file, args.gds)


def check_files(prefix, check, paths):
    """Print each file's failures and summary; return the worst status."""
    status = PASSED
    for path in paths:
        try:
            result = check(path)
        except UnusableLayout as error:
            print(f"{prefix}: {error}", file=sys.stderr)
            status = UNUSABLE
            continue
        for failure in result.failures:
            print(f"{prefix}: {result.cell}: {failure[-1]}")
        print(result.summary())
        if result.failures:
            status = max(status, FAILED)
    return status


if __name__ == "__main__":
    sys.exit(main())
