# -----------------------------------------------------------------------------
# hvi_check.py   HVI over every diffusion and tap of the 5 V devices
# -----------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass

import klayout.db as db

from . import kit
from .ring_check import UnusableLayout, check_files, count, merged, read_top

# Every device of the library is a 5 V device, so every diffusion and tap lies
# inside HVI, with HVI_OVER_TAP beyond it on every side (diff/tap.22).
RULE = "diff/tap.22"


@dataclass
class Result:
    cell: str
    shapes: int           # merged diffusion and tap polygons
    failures: list        # (x, y, enclosure or None, line), in position order

    def least(self):
        """Least enclosure among the failures (um); None if every failure lies outside HVI."""
        found = [enclosure for _, _, enclosure, _ in self.failures if enclosure is not None]
        return min(found) if found else None

    def summary(self):
        if not self.failures:
            return (f"hvi_check: {self.cell}: {count(self.shapes, 'diffusion or tap shape')}, "
                    f"each inside HVI by {kit.HVI_OVER_TAP:g} um or more")
        least = self.least()
        worst = "" if least is None else f", least enclosure {least:.3f} um"
        return (f"hvi_check: {self.cell} fails: {count(len(self.failures), 'place')} below "
                f"{kit.HVI_OVER_TAP:g} um of HVI over diffusion or tap ({RULE}){worst}")


def region_of(top, pair):
    layout = top.layout()
    index = layout.find_layer(*pair)
    return db.Region() if index is None else merged(db.Region(top.begin_shapes_rec(index)))


def check_file(path):
    layout, top = read_top(path)
    dbu = layout.dbu
    active = merged(region_of(top, kit.DIFF) + region_of(top, kit.TAP))
    if active.is_empty():
        raise UnusableLayout(f"{path}: cell {top.name} has no diffusion or tap")
    hvi = region_of(top, kit.HVI)

    failures = []
    for polygon in (active - hvi).each():
        centre = polygon.bbox().center()
        x, y = centre.x * dbu, centre.y * dbu
        failures.append((x, y, None, f"diffusion or tap at ({x:.3f}, {y:.3f}) um lies "
                                     "outside HVI"))

    # HVI edge against the inner edge, closer than the rule, as Euclidian distance
    pairs = hvi.enclosing_check(active & hvi, int(round(kit.HVI_OVER_TAP / dbu)),
                                False, db.Metrics.Euclidian)
    for pair in pairs.each():
        centre = pair.first.bbox().center()
        x, y = centre.x * dbu, centre.y * dbu
        enclosure = round(pair.distance() * dbu, 6)
        failures.append((x, y, enclosure, f"HVI edge at ({x:.3f}, {y:.3f}) um lies "
                                          f"{enclosure:.3f} um beyond diffusion or tap"))
    failures.sort(key=lambda item: (item[0], item[1]))
    return Result(top.name, active.count(), failures)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ensemble_loops.flow.hvi_check",
                                     description="Require HVI over every diffusion and tap, "
                                                 f"{kit.HVI_OVER_TAP:g} um beyond it ({RULE}).")
    parser.add_argument("gds", nargs="+", help="GDS file with one top cell")
    args = parser.parse_args(argv)
    return check_files("hvi_check", check_file, args.gds)


if __name__ == "__main__":
    sys.exit(main())
