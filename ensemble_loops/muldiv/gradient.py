# -----------------------------------------------------------------------------
# gradient.py   Output mirror gain error under a threshold gradient
# -----------------------------------------------------------------------------

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ..flow import curves, kit
from ..flow.params import ParameterError
from ..flow.spice_run import SizingError
from ..primitives.cascode_mirror import CascodeMirror
from ..primitives.trim_dac import TrimDac
from .calibration import BITS, MID_CODE
from .design import TRIM_TEMP, block_design
from .gradient_deck import (LEG_CURRENT, OUT_DROP, PROCESS, GradientError, checked_gradient,
                            checked_points, number, pair, simulate)

# slot symbols of one array holding both legs
INPUT    = "P"
BASE     = "B"
DUMMY    = "D"
SEGMENTS = tuple(str(index) for index in range(len(BITS)))
SYMBOLS  = (INPUT, BASE, DUMMY) + SEGMENTS

# slots of the DAC before the one output array, frozen from its last build
TWO_ARRAYS = Path(__file__).resolve().parents[2] / "tests" / "cases" / "dac_slots_two_arrays.csv"
SLOTS_HEADER = "symbol,x,y"
OUTLINE_LINE = re.compile(r"#\s*The cell outline is (\S+) um by (\S+) um\.?\s*$")

# The frozen list gives the outline's size only. Its lower left corner lay on
# the outer edge of the n-well ring, 1.34 um below and left of the origin.
TWO_ARRAYS_CORNER = (-1.34, -1.34)

# The two cells had no drawn relative placement. The DAC is taken above the
# mirror, left edges aligned, with this gap between their outlines.
STACK_GAP = 5.0           # um

GRADIENT = 1e-6           # V/um, of the comparison

BOLTZMANN = 1.380649e-23  # J/K
CHARGE    = 1.602176634e-19
KELVIN    = 273.15

# -----------------------------------------------------------------------------
# Checked inputs
# -----------------------------------------------------------------------------

def checked_slope(n, thermal):
    n, thermal = number(n, "slope factor n"), number(thermal, "thermal voltage U_T")
    if n <= 0 or thermal <= 0:
        raise GradientError(f"n = {n:g} and U_T = {thermal:g} V must both be positive")
    return n * thermal


def thermal_voltage(temp):
    return BOLTZMANN * (number(temp, "temperature") + KELVIN) / CHARGE


def centroid(points):
    points = checked_points(points, "positions")
    return tuple(math.fsum(point[axis] for point in points) / len(points) for axis in (0, 1))


# -----------------------------------------------------------------------------
# Hand calculation
# -----------------------------------------------------------------------------

def offset_error(offset, gradient, n, thermal):
    """First-order gain error of an output centroid offset from the input's (um)."""
    dx, dy = pair(offset, "centroid offset")
    gx, gy = checked_gradient(gradient)
    return -(gx * dx + gy * dy) / checked_slope(n, thermal)


def first_order(inputs, outputs, gradient, n, thermal):
    """Gain error -(g . (c_out - c_in)) / (n U_T), as a fraction."""
    c_in, c_out = centroid(inputs), centroid(outputs)
    return offset_error((c_out[0] - c_in[0], c_out[1] - c_in[1]), gradient, n, thermal)


def exact_sum(inputs, outputs, gradient, n, thermal):
    """Gain error from the mean exp(-dV_T / n U_T) of each leg, as a fraction.

    The ratio of unit counts cancels between the gain with and without gradient.
    """
    inputs = checked_points(inputs, "input positions")
    outputs = checked_points(outputs, "output positions")
    gx, gy = checked_gradient(gradient)
    slope = checked_slope(n, thermal)

    # threshold shifts from the middle of both legs, which keeps exp near 1
    x0, y0 = centroid(inputs + outputs)

    def mean_scale(points):
        return math.fsum(math.exp(-(gx * (x - x0) + gy * (y - y0)) / slope)
                         for x, y in points) / len(points)

    return mean_scale(outputs) / mean_scale(inputs) - 1


# -----------------------------------------------------------------------------
# Slope factor of the unit
# -----------------------------------------------------------------------------

def unit_slope(current=None, vds=OUT_DROP, process=PROCESS, temp=TRIM_TEMP, run_dir=None,
               ngspice="ngspice"):
    """n U_T of the mirror unit from the kit's curves (V per e-fold of I_D)."""
    design = block_design()
    if current is None:
        current = LEG_CURRENT / design.inputs
    found = curves.run(process, [temp], [design.unit], run_dir, ngspice=ngspice)
    return found.at(temp, design.unit.name).slope(current, vds)


# -----------------------------------------------------------------------------
# Positions
# -----------------------------------------------------------------------------

def switched(code, count=len(BITS)):
    """Slot symbols of the output units that a trim code turns on."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 1 << count:
        raise GradientError(f"code {code!r} lies outside 0 to {(1 << count) - 1}")
    return {BASE} | {str(index) for index in range(count) if code >> index & 1}


def run_units(run, params):
    """Gate centres of the units of one mirror run, each the mean of its fingers (um)."""
    fingers = params["unit_fingers"]
    width = params["unit_w"] / fingers
    length = params["unit_l"]
    side = kit.PFET_5V_NARROW_EDGE if width < kit.PFET_5V_OUTLINE_W - 1e-9 else kit.PFET_5V_EDGE
    first = run.x + side + kit.PFET_5V_SD + length / 2
    y = run.y + kit.PFET_5V_BOTTOM + width / 2
    pitch = length + kit.PFET_5V_SD
    return [(first + pitch * (unit * fingers + (fingers - 1) / 2), y)
            for unit in range(run.units)]


def mirror_inputs(mirror):
    """Input leg units of a cascode_mirror, in its own coordinates."""
    found = []
    for run in mirror.plan.runs:
        if run.name == mirror.input_leg:
            found += run_units(run, mirror.params)
    return found


@dataclass(frozen=True)
class FrozenDac:
    """Slots (symbol, x, y) and outline of the DAC of the two-array placement (um)."""

    slots: list
    bbox:  tuple


def read_two_arrays(path=TWO_ARRAYS):
    """The frozen slot list; a missing, garbled or incomplete file is refused."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise GradientError(f"two-array slots: cannot read {path} ({error.strerror})") from None

    outlines, rows = [], []
    for index, line in enumerate(lines, start=1):
        if line.startswith("#"):
            found = OUTLINE_LINE.match(line)
            if found:
                outlines.append((index, found.groups()))
        elif line.strip():
            rows.append((index, line.strip()))
    if not rows or rows[0][1].replace(" ", "") != SLOTS_HEADER:
        raise GradientError(f"{path}: the first row must be the header {SLOTS_HEADER}")
    if len(outlines) != 1:
        raise GradientError(f"{path}: {len(outlines)} lines give the cell outline, "
                            "where exactly one must")

    at, size = outlines[0]
    try:
        width, height = (float(item) for item in size)
    except ValueError:
        raise GradientError(f"{path}, line {at}: outline {' by '.join(size)} is not a "
                            "pair of numbers") from None
    if not (math.isfinite(width) and math.isfinite(height) and width > 0 and height > 0):
        raise GradientError(f"{path}, line {at}: outline {width:g} by {height:g} um is "
                            "not a positive size")
    left, bottom = TWO_ARRAYS_CORNER
    bbox = (left, bottom, left + width, bottom + height)

    slots, seen = [], {}
    for at, text in rows[1:]:
        fields = [field.strip() for field in text.split(",")]
        where = f"{path}, line {at}"
        if len(fields) != 3:
            raise GradientError(f"{where}: {text!r} is not symbol,x,y")
        symbol = fields[0]
        if symbol not in (BASE, DUMMY) + SEGMENTS:
            raise GradientError(f"{where}: symbol {symbol!r} is not one of "
                                f"{', '.join((BASE, DUMMY) + SEGMENTS)}")
        try:
            x, y = (float(field) for field in fields[1:])
        except ValueError:
            raise GradientError(f"{where}: {text!r} holds a position that is not a "
                                "number") from None
        point = pair((x, y), where)
        if point in seen:
            raise GradientError(f"{where}: slot sits on line {seen[point]} at {point}")
        if not (bbox[0] < x < bbox[2] and bbox[1] < y < bbox[3]):
            raise GradientError(f"{where}: slot at {point} lies outside the outline {bbox}")
        seen[point] = at
        slots.append((symbol, *point))

    counts = {symbol: sum(1 for slot in slots if slot[0] == symbol) for symbol in SEGMENTS}
    for index, symbol in enumerate(SEGMENTS):
        if counts[symbol] != counts[SEGMENTS[0]] << index or not counts[symbol]:
            raise GradientError(f"{path}: bit {symbol} has {counts[symbol]} units and bit 0 "
                                f"{counts[SEGMENTS[0]]}, which is not binary-weighted")
    return FrozenDac(slots, bbox)


def dac_outputs(dac, code):
    """Base and switched segment units of the frozen DAC, in its own coordinates."""
    wanted = switched(code)
    return [(x, y) for symbol, x, y in dac.slots if symbol in wanted]


def stack_shift(mirror, dac, gap=STACK_GAP):
    """Offset of the DAC cell placed gap um above the mirror cell, left edges aligned."""
    gap = number(gap, "gap")
    if gap < 0:
        raise GradientError(f"a gap of {gap:g} um overlaps the two cells")
    below, above = mirror.plan.bbox, dac.bbox
    return below[0] - above[0], below[3] + gap - above[1]


def cell_distance(mirror, dac, gap=STACK_GAP):
    """Height from the centre of the mirror cell to that of the DAC cell above it (um)."""
    below, above = mirror.plan.bbox, dac.bbox
    return (below[3] - below[1] + above[3] - above[1]) / 2 + number(gap, "gap")


def two_arrays(mirror, code, gap=STACK_GAP, path=TWO_ARRAYS):
    """Input and output positions of the pair, mirror below and frozen DAC above."""
    dac = read_two_arrays(path)
    dx, dy = stack_shift(mirror, dac, gap)
    outputs = [(x + dx, y + dy) for x, y in dac_outputs(dac, code)]
    return mirror_inputs(mirror), outputs


def stacked_error(mirror, code, distance, gradient, n, thermal, path=TWO_ARRAYS):
    """First-order gain error of the pair with the cell centres distance um apart."""
    gap = number(distance, "distance") - cell_distance(mirror, read_two_arrays(path), 0.0)
    return first_order(*two_arrays(mirror, code, gap, path), gradient, n, thermal)


def one_array(slots, code):
    """Input and output positions from (symbol, x, y) slots of one array."""
    if not isinstance(slots, (tuple, list)):
        raise GradientError(f"slots: expected a list of (symbol, x, y), got "
                            f"{type(slots).__name__}")
    wanted = switched(code)
    seen, inputs, outputs = {}, [], []
    for index, slot in enumerate(slots, start=1):
        if not isinstance(slot, (tuple, list)) or len(slot) != 3:
            raise GradientError(f"slot {index}: {slot!r} is not (symbol, x, y)")
        symbol = slot[0]
        if symbol not in SYMBOLS:
            raise GradientError(f"slot {index}: symbol {symbol!r} is not one of "
                                f"{', '.join(SYMBOLS)}")
        point = pair(slot[1:], f"slot {index}")
        if point in seen:
            raise GradientError(f"slot {index} sits on slot {seen[point]} at {point}")
        seen[point] = index
        if symbol == INPUT:
            inputs.append(point)
        elif symbol in wanted:
            outputs.append(point)
    return (checked_points(inputs, "input leg slots"),
            checked_points(outputs, f"output slots of code {code}"))


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

DIRECTIONS = {"x": (1.0, 0.0), "y": (0.0, 1.0)}
TWO_CODES  = (MID_CODE, 0)
ONE_CODES  = (0, MID_CODE, (1 << len(BITS)) - 1)


def ppm(value):
    return "not run" if value is None else f"{round(value * 1e6, 3) + 0.0:+.3f}"


def offset_text(inputs, outputs):
    found = [b - a for a, b in zip(centroid(inputs), centroid(outputs))]
    return f"{found[0]:+.3f} um in x, {found[1]:+.3f} um in y"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ensemble_loops.muldiv.gradient",
                                     description="Gain error that a linear threshold gradient "
                                                 "leaves in the output mirror.")
    parser.add_argument("--simulate", action="store_true",
                        help="also simulate every line with ngspice")
    parser.add_argument("--params", default="params", help="folder of the parameter sets")
    parser.add_argument("--two-arrays", default=str(TWO_ARRAYS),
                        help="slot list of the DAC before the one output array")
    parser.add_argument("--gradient", type=float, default=GRADIENT,
                        help=f"dV_T/dx or dV_T/dy in V/um (default {GRADIENT:g})")
    parser.add_argument("--gap", type=float, default=STACK_GAP,
                        help=f"between the mirror and DAC cells in um (default {STACK_GAP:g})")
    parser.add_argument("--run-dir", help="keep the ngspice runs under this folder")
    parser.add_argument("--ngspice", default="ngspice", help="ngspice executable")
    args = parser.parse_args(argv)

    run_dir = Path(args.run_dir) if args.run_dir else None
    try:
        mirror = CascodeMirror.from_file(Path(args.params) / "cascode_mirror.toml")
        slots = TrimDac.from_file(Path(args.params) / "trim_dac.toml").slots()
        frozen = read_two_arrays(args.two_arrays)
        slope = unit_slope(run_dir=run_dir / "curves" if run_dir else None,
                           ngspice=args.ngspice)
        thermal = thermal_voltage(TRIM_TEMP)
        n = slope / thermal
        placements = [("two arrays", code, *two_arrays(mirror, code, args.gap, args.two_arrays))
                      for code in TWO_CODES]
        placements += [("one array", code, *one_array(slots, code)) for code in ONE_CODES]

        gradients = [tuple(args.gradient * value for value in DIRECTIONS[name])
                     for name in DIRECTIONS]
        table = []
        for index, (label, code, inputs, outputs) in enumerate(placements):
            simulated = [None] * len(gradients)
            if args.simulate:
                folder = run_dir / f"placement{index}" if run_dir else None
                simulated = simulate(inputs, outputs, gradients, run_dir=folder,
                                     ngspice=args.ngspice)
            for name, gradient, found in zip(DIRECTIONS, gradients, simulated):
                table.append((label, name, str(code),
                              ppm(first_order(inputs, outputs, gradient, n, thermal)),
                              ppm(exact_sum(inputs, outputs, gradient, n, thermal)),
                              ppm(found)))
        distance = cell_distance(mirror, frozen, args.gap)
    except (ParameterError, GradientError, SizingError) as error:
        print(f"gradient: {error}", file=sys.stderr)
        return 1

    print(f"n U_T {slope * 1e3:.2f} mV, n {n:.3f} ({PROCESS}, {TRIM_TEMP:g} C, "
          f"{LEG_CURRENT / block_design().inputs * 1e9:.3f} nA a unit, V_SD {OUT_DROP:g} V)")
    print(f"gradient {args.gradient * 1e6:g} uV/um; two arrays with the DAC cell {args.gap:g} um "
          "above the mirror cell, left edges aligned")
    print()
    header = ("placement", "gradient", "code", "first order", "exponential sum", "simulated")
    widths = (12, 10, 6, 13, 17, 10)
    print("".join(text.ljust(width) for text, width in zip(header, widths)).rstrip())
    print("".join(text.ljust(width) for text, width in zip(("", "", "", "ppm", "ppm", "ppm"),
                                                            widths)).rstrip())
    for cells in table:
        print("".join(text.ljust(width) for text, width in zip(cells, widths)).rstrip())
    print()
    for label, code, inputs, outputs in placements:
        if code == MID_CODE:
            print(f"{label}, output centroid from the input's at code {code}: "
                  f"{offset_text(inputs, outputs)}")
    print(f"two arrays, cell centres {distance:.3f} um apart, each further um adds "
          f"{ppm(-args.gradient / slope)} ppm under a gradient along y")
    return 0


if __name__ == "__main__":
    sys.exit(main())
