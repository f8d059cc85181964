# -----------------------------------------------------------------------------
# sizing.py   Hand sizing of the multiplier/divider
# -----------------------------------------------------------------------------

import argparse
import contextlib
import math
import sys
import tempfile
import tomllib
from dataclasses import dataclass, replace
from fractions import Fraction
from pathlib import Path

import numpy as np

from . import curves, kit, model, netlist
from . import device as dev
from . import guard_ring as ring
from . import translinear_quad as quad_cell
from .curves import Geometry
from .muldiv_design import (BITS, FULL_POINT, MID_CODE, UNIT_POINT, CornerCurves, Design,
                            code_for, solve, startup)
from .spice_run import TIMEOUT, SizingError, read_table, run_ngspice


# -----------------------------------------------------------------------------
# Corners and devices
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    process: str          # section of the combined model library
    temp: float           # C


@dataclass(frozen=True)
class Device:
    name: str
    w: float              # um, all fingers
    l: float              # um
    nf: int


# the five locked corners, each at VDD = 3.3 V
CORNERS = (
    Corner("tt",      "tt",  27.0),
    Corner("ss_cold", "ss", -40.0),
    Corner("ss_hot",  "ss",  85.0),
    Corner("ff_cold", "ff", -40.0),
    Corner("ff_hot",  "ff",  85.0),
)

REFERENCE = Device("reference", 50.0, 2.0, 10)

# The quad draws each device as two units of ten fingers.
QUAD_FINGERS = 20

# -----------------------------------------------------------------------------
# Sweep and figures
# -----------------------------------------------------------------------------

VDS       = 1.0       # V
VGS_START = 0.0       # V
VGS_STOP  = 1.2       # V
VGS_STEP  = 0.002     # V
POINTS    = round((VGS_STOP - VGS_START) / VGS_STEP) + 1

I_LOW  = 20e-9        # A
I_HIGH = 500e-9       # A

# The local slope is the chord from I_LOW exp(-0.1) to I_LOW exp(+0.1), four
# to six sweep steps wide at the three corners.
LOCAL_SPAN = 0.1      # in ln I_D, each side of I_LOW

SWEEP_FILE = "sweep.dat"

DECK = """\
* {title}
.lib {models} {process}
.temp {temp:g}

vgate gate 0 0
{devices}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
dc vgate {start:g} {stop:g} {step:g}
wrdata {output} {vectors}
quit
.endc
.end
"""


@dataclass(frozen=True)
class Figures:
    vgs_low: float            # V at I_LOW
    vgs_high: float           # V at I_HIGH
    slope_two_point: float    # V per e-fold of I_D, I_LOW to I_HIGH
    slope_local: float        # V per e-fold of I_D, at I_LOW


def drain_source(index):
    return f"vdrain{index}"


def sweep_deck(corner, devices, output=SWEEP_FILE):
    if not devices:
        raise SizingError("no device to sweep")
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise SizingError(f"device names repeat: {', '.join(names)}")

    lines = []
    for index, device in enumerate(devices, start=1):
        curves.check_geometry(Geometry(device.name, "nfet", device.w, device.l, device.nf))
        lines.append(f"{drain_source(index)} drain{index} 0 {VDS:g}")
        lines.append(netlist.mosfet(f"M{index}", f"drain{index}", "gate", "0", "0",
                                    kit.NFET_5V, device.w, device.l, device.nf))

    vectors = " ".join(f"i({drain_source(index)})" for index in range(1, len(devices) + 1))
    return DECK.format(title=f"{kit.NFET_5V} sweep, corner {corner.name}",
                       models=kit.combined_models(), process=corner.process,
                       temp=corner.temp, devices="\n".join(lines),
                       start=VGS_START, stop=VGS_STOP, step=VGS_STEP,
                       output=output, vectors=vectors)


# -----------------------------------------------------------------------------
# Figures from one swept curve
# -----------------------------------------------------------------------------

def figures(vgs, current, label="sweep"):
    """V_GS at I_LOW and I_HIGH and the two slopes, interpolated on ln I_D."""
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    if vgs.ndim != 1 or vgs.shape != current.shape or len(vgs) < 2:
        raise SizingError(f"{label}: V_GS and I_D must be equal-length curves")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(current))):
        raise SizingError(f"{label}: NaN or infinite value in the curve")
    if np.any(np.diff(vgs) <= 0):
        raise SizingError(f"{label}: V_GS does not rise monotonically")

    bottom = I_LOW * math.exp(-LOCAL_SPAN)
    if current[0] >= bottom:
        raise SizingError(f"{label}: I_D starts at {current[0]:.3g} A, "
                          f"above {bottom:.3g} A, so 20 nA is not bracketed")
    for level in (I_LOW, I_HIGH):
        if current.max() < level:
            raise SizingError(f"{label}: I_D never reaches {level * 1e9:g} nA "
                              f"(largest {current.max():.3g} A)")

    # Interpolate from the last point under the local window to the first point
    # at I_HIGH. Below that the current can sit on a floor near 1 pA (ss_cold),
    # where neighbouring points repeat to the last printed digit.
    last = int(np.argmax(current >= I_HIGH))
    first = int(np.flatnonzero(current[:last] < bottom)[-1])
    segment = current[first:last + 1]
    if np.any(segment <= 0):
        raise SizingError(f"{label}: I_D is zero or negative between {bottom * 1e9:.1f} nA "
                          f"and {I_HIGH * 1e9:g} nA")
    if np.any(np.diff(segment) <= 0):
        raise SizingError(f"{label}: I_D does not rise monotonically between "
                          f"{bottom * 1e9:.1f} nA and {I_HIGH * 1e9:g} nA")
    log_current = np.log(segment)

    def vgs_at(level):
        return float(np.interp(math.log(level), log_current, vgs[first:last + 1]))

    vgs_low = vgs_at(I_LOW)
    vgs_high = vgs_at(I_HIGH)
    slope_two_point = (vgs_high - vgs_low) / math.log(I_HIGH / I_LOW)
    slope_local = ((vgs_at(I_LOW * math.exp(LOCAL_SPAN)) - vgs_at(I_LOW * math.exp(-LOCAL_SPAN)))
                   / (2 * LOCAL_SPAN))

    result = Figures(vgs_low, vgs_high, slope_two_point, slope_local)
    if not all(math.isfinite(value) for value in vars(result).values()):
        raise SizingError(f"{label}: figures are not finite: {result}")
    return result


# -----------------------------------------------------------------------------
# Corner sweep
# -----------------------------------------------------------------------------

def sweep(corner, devices, run_dir=None, ngspice="ngspice", timeout=TIMEOUT):
    """Sweep every device in one deck at one corner; return figures by device name."""
    models = kit.combined_models()
    if not models.is_file():
        raise SizingError(f"combined models not found: {models}")
    deck = sweep_deck(corner, devices)
    names = ["v-sweep"] + [f"i({drain_source(index)})" for index in range(1, len(devices) + 1)]

    if run_dir is None:
        folder = tempfile.TemporaryDirectory(prefix=f"sizing_{corner.name}_")
    else:
        folder = contextlib.nullcontext(run_dir)
    with folder as path:
        output = run_ngspice(deck, path, SWEEP_FILE, ngspice=ngspice, timeout=timeout)
        table = read_table(output, names, POINTS)

    vgs = table[:, 0]
    expected = VGS_START + VGS_STEP * np.arange(POINTS)
    if np.max(np.abs(vgs - expected)) > VGS_STEP * 1e-3:
        raise SizingError(f"{corner.name}: swept V_GS does not follow "
                          f"{VGS_START:g} to {VGS_STOP:g} V in {VGS_STEP:g} V steps")

    # ngspice counts a source's current from its plus node through the source,
    # so the drain current reads negative
    return {device.name: figures(vgs, -table[:, column], f"{corner.name} {device.name}")
            for column, device in enumerate(devices, start=1)}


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


def quad_device(size):
    w, l = size
    return Device("quad", w, l, QUAD_FINGERS)


# -----------------------------------------------------------------------------
# Block corners and limits
# -----------------------------------------------------------------------------

GAIN_CORNERS = ("tt", "ss_cold", "ff_hot")

TRIM_TEMP = 27.0
VDD       = 3.3
VDD_LOW   = 3.0
VDD_HIGH  = 3.6
PIN_MAX   = 1.6           # V, every current pin at VDD = 3.0 V
OUT_HOLD  = (1.0, 1.6)    # V, I_OUT held by the bench

GRID      = (20e-9, 50e-9, 100e-9, 200e-9, 500e-9)
OUT_LOW   = 20e-9
OUT_HIGH  = 500e-9
STEP      = ((100e-9, 100e-9, 100e-9), (200e-9, 100e-9, 100e-9))
LOAD_C    = 1e-12         # F, beside the diode-connected quad device of the load
SETTLE_TO = 0.01

A_VT = {"nfet": 8.2e-3, "pfet": 12e-3}     # V um

# sample count of the gain row, and the share of one sample's tail
SAMPLES   = 40
TAIL      = 1 / (2 * SAMPLES)

SIGMA_TARGET = 1.4        # %, sigma(ln G) of the signal path at 27 C
SPAN_SIGMAS  = 4.5
LSB_MAX      = 1.0        # %
K_RANGE      = (0.68, 1.47)
WIDE_FACTOR  = 1.5        # the quad_wide fault

LIMITS_FILE = Path(__file__).resolve().parent.parent / "signoff" / "muldiv.limits.toml"


def spec_limits(path=LIMITS_FILE):
    """Maximum of every binding row of the locked specification, by row name."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"specification not found: {path}")
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}")
    limits = {row.get("name"): row.get("max") for row in data.get("spec", [])
              if not row.get("stretch")}
    for name in ("transfer_error", "gain_error", "supply_current", "settling",
                 "line_change", "area"):
        if not isinstance(limits.get(name), (int, float)):
            raise SizingError(f"{path}: no maximum for the row {name}")
    return limits


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

@dataclass
class Figure:
    budget: str
    corner: str
    value: float
    limit: float
    unit: str
    sense: str = "max"        # max: value at most limit; min: at least
    where: str = ""

    def __post_init__(self):
        if self.sense not in ("max", "min"):
            raise SizingError(f"{self.budget}: sense '{self.sense}' is neither max nor min")
        if not (math.isfinite(self.value) and math.isfinite(self.limit)):
            raise SizingError(f"{self.budget} at {self.corner}: figure {self.value!r} "
                              f"against {self.limit!r} is not a number")

    @property
    def margin(self):
        return self.limit - self.value if self.sense == "max" else self.value - self.limit

    @property
    def met(self):
        return self.margin >= 0


def worst(figures):
    """The figure with the least margin; the first one wins a tie."""
    if not figures:
        raise SizingError("no figure to judge")
    return min(figures, key=lambda figure: figure.margin)


# -----------------------------------------------------------------------------
# Curves of the block
# -----------------------------------------------------------------------------

class Library:
    """Swept curves of every process, looked up by corner or by process and temperature."""

    def __init__(self, processes, design):
        self.processes = processes      # process -> curves.ProcessCurves
        self.design = design

    def corner(self, process, temp):
        try:
            found = self.processes[process]
        except KeyError:
            raise SizingError(f"no curves of process {process}")
        names = [geometry.name for geometry in self.design.geometries()]
        table = {name: curve for (at, name), curve in found.curves.items() if at == temp}
        for name in names:
            found.at(temp, name)
        if temp not in found.sheet:
            raise SizingError(f"no resistor probe at {temp:g} C, process {process}")
        return CornerCurves(f"{process} {temp:g} C", table, found.sheet[temp], found.mim[temp])

    def of(self, block_corner):
        return self.corner(block_corner.process, block_corner.temp)

    def trimmed(self, block_corner):
        return self.corner(block_corner.process, TRIM_TEMP)


def temps_of(process):
    temps = [TRIM_TEMP] + [corner.temp for corner in CORNERS if corner.process == process]
    return sorted(set(temps), key=lambda temp: (temp != TRIM_TEMP, temp))


def load(design, run_dir=None, ngspice="ngspice"):
    processes = {}
    for process in ("tt", "ss", "ff"):
        folder = Path(run_dir) / process if run_dir is not None else None
        processes[process] = curves.run(process, temps_of(process),
                                        design.geometries() + list(PROBES),
                                        folder, ngspice=ngspice)
    return Library(processes, design)


# a 5 um x 5 um pfet beside the 3 um x 3 um unit, for the shape budget, and a
# quad device of 900 um2 for the size comparison
SHAPE_PROBE = Geometry("shape", "pfet", 5.0, 5.0, 1, 1e-9)
LARGE_QUAD  = Geometry("quad_large", "nfet", 300.0, 3.0, 20, 150e-9)
LARGE_UNIT  = Geometry("unit_large", "pfet", 3.0, 3.0, 1, 1e-9)
PROBES      = (SHAPE_PROBE, LARGE_QUAD, LARGE_UNIT)


def trim_code(library, design, block_corner):
    """Untrimmed gain at 27 C with code 16, and the code that it asks for."""
    point = solve(design, library.trimmed(block_corner), VDD, UNIT_POINT, MID_CODE)
    return point.gain, code_for(point.gain, design)


# -----------------------------------------------------------------------------
# Loop of four devices from one curve
# -----------------------------------------------------------------------------

def loop_output(curve, i_a, i_b, i_c, vds=1.0):
    """I_OUT of four equal devices at one V_DS, V_GS,A + V_GS,B - V_GS,C."""
    vgs = curve.vgs_at(i_a, vds) + curve.vgs_at(i_b, vds) - curve.vgs_at(i_c, vds)
    return curve.current(vgs, vds)


def grid_points(grid=GRID, low=OUT_LOW, high=OUT_HIGH):
    points = []
    for i_a in grid:
        for i_b in grid:
            for i_c in grid:
                ideal = i_a * i_b / i_c
                if low * (1 - 1e-9) <= ideal <= high * (1 + 1e-9):
                    points.append((i_a, i_b, i_c))
    return points


def error_pct(measured, ideal):
    return abs(measured / ideal - 1) * 100


# -----------------------------------------------------------------------------
# Budgets
# -----------------------------------------------------------------------------

def transfer_budget(library, design, limit):
    """Largest error of reading over the grid after the 27 C trim, at each corner."""
    figures, shape = [], []
    for block_corner in CORNERS:
        corner = library.of(block_corner)
        _, code = trim_code(library, design, block_corner)
        errors = []
        for inputs in grid_points():
            holds = OUT_HOLD if max(inputs) >= OUT_HIGH else OUT_HOLD[:1]
            for v_out in holds:
                point = solve(design, corner, VDD, inputs, code, v_out)
                errors.append((error_pct(point.i_out, point.ideal), inputs, v_out))
        value, inputs, v_out = max(errors, key=lambda item: item[0])
        figures.append(Figure("transfer", block_corner.name, value, limit, "%",
                              where=f"{describe(inputs)}, I_OUT pin at {v_out:g} V, code {code}"))

        quad = corner[design.quad.name]
        loop = max(((error_pct(loop_output(quad, *inputs), inputs[0] * inputs[1] / inputs[2]),
                     inputs) for inputs in grid_points()), key=lambda item: item[0])
        shape.append((block_corner.name, loop[0], loop[1]))
    return figures, shape


def describe(inputs):
    return "I_A, I_B, I_C = " + ", ".join(f"{current * 1e9:g}" for current in inputs) + " nA"


def path_sigmas(design, corner, point):
    """sigma(V_T) and n U_T of each signal-path entry, with its weight in ln G."""
    entries = []
    parts = {part.name: part for part in point.parts}
    for name in ("MA", "MB", "MC", "MO"):
        part = parts[name]
        curve = corner[part.geometry]
        entries.append((name, sigma_vt(design.quad), slope_at(curve, part), 1.0))
    unit = design.unit
    for name, count in (("PI", design.inputs), ("PB", design.base + MID_CODE)):
        part = parts[name]
        curve = corner[part.geometry]
        entries.append((name, sigma_vt(unit), slope_at(curve, part), 1 / math.sqrt(count)))
    return entries


def slope_at(curve, part):
    return curve.slope(part.current, None if part.diode else max(part.vds, 0.05))


def sigma_vt(geometry):
    return A_VT[geometry.kind] / math.sqrt(geometry.area)


def mismatch_budget(library, design):
    """sigma(ln G) at 27 C and the part that returns at each corner, in %."""
    rows = []
    for block_corner in CORNERS:
        trim, there = library.trimmed(block_corner), library.of(block_corner)
        at_trim = path_sigmas(design, trim, solve(design, trim, VDD, UNIT_POINT, MID_CODE))
        at_corner = path_sigmas(design, there, solve(design, there, VDD, UNIT_POINT, MID_CODE))
        entries = []
        for (name, sigma, slope_trim, weight), (_, _, slope_corner, _) in zip(at_trim, at_corner):
            entries.append((name, sigma * weight / slope_trim * 100,
                            sigma * weight * (1 / slope_corner - 1 / slope_trim) * 100))
        total = math.sqrt(sum(entry[1] ** 2 for entry in entries))
        back = math.sqrt(sum(entry[2] ** 2 for entry in entries))
        rows.append((block_corner.name, total, back, entries))
    figures = [Figure("mismatch", name, total, SIGMA_TARGET, "%") for name, total, _, _ in rows]
    return figures, rows


def model_setting(library, design, block_corner):
    """What the mismatch model needs of one corner, from the hand sizing's curves."""
    trim, there = library.trimmed(block_corner), library.of(block_corner)
    cold = solve(design, trim, VDD, UNIT_POINT, MID_CODE)
    warm = solve(design, there, VDD, UNIT_POINT, MID_CODE)

    def slopes(point, corner):
        found = {name: slope for name, _, slope, _ in path_sigmas(design, corner, point)}
        return found["MA"], found["PI"]

    quad_trim, unit_trim = slopes(cold, trim)
    quad, unit = slopes(warm, there)
    return model.Setting(block_corner.name, design.quad.area, design.unit.area, design.inputs,
                         design.base, A_VT["nfet"], A_VT["pfet"], quad_trim, quad, unit_trim,
                         unit, cold.gain, warm.gain)


def model_rows(library, design, gain_rows):
    """The mismatch model's trimmed gain error beside the hand figure, at each corner."""
    hand = {row[0]: row[-1] for row in gain_rows}
    rows = []
    for block_corner in CORNERS:
        found = model.predict(model_setting(library, design, block_corner))
        level = float(np.quantile(np.abs(found.residual), 1 - TAIL)) * 100
        rows.append((block_corner.name, found.sigma_trim * 100, int(found.codes.min()),
                     int(found.codes.max()), level, hand[block_corner.name]))
    return rows


def unit_sigma(design, corner):
    """sigma(ln I) of one DAC unit at its current at the unit point."""
    point = solve(design, corner, VDD, UNIT_POINT, MID_CODE)
    part = next(part for part in point.parts if part.name == "PB")
    return sigma_vt(design.unit) / slope_at(corner[design.unit.name], part)


def steps(design):
    """Step of ln k between neighbouring codes, in %."""
    return [math.log(design.k(code + 1) / design.k(code)) * 100 for code in range(31)]


def tail(half, sigma, share=TAIL):
    """x with P(|U + N| > x) = share, U uniform within +-half and N of sigma."""
    if half < 0 or sigma < 0 or (half == 0 and sigma == 0):
        raise SizingError(f"tail needs a positive width, got {half!r} and {sigma!r}")
    if sigma == 0:
        return half * (1 - share)

    def beyond(x):
        # P(U + N > x) doubled, U uniform on [-half, half]
        if half == 0:
            return math.erfc(x / (sigma * math.sqrt(2)))
        def integral(z):
            # integral of Q(t) dt from -inf to z, scaled by sigma
            return z * 0.5 * math.erfc(-z / math.sqrt(2)) + math.exp(-z * z / 2) / math.sqrt(2 * math.pi)
        upper = (x + half) / sigma
        lower = (x - half) / sigma
        return 2 * sigma * (integral(-lower) - integral(-upper)) / (2 * half)

    low, high = 0.0, half + 10 * sigma
    for _ in range(80):
        middle = 0.5 * (low + high)
        if beyond(middle) > share:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def exchange_sigma(design, corner):
    """sigma of k(15) over k(16) in %: the 16-unit segment against the 15 units below it."""
    return math.sqrt(sum(BITS)) * unit_sigma(design, corner) * 100 / (design.base + MID_CODE)


def gain_budget(library, design, limit, mismatch_rows):
    """Trimmed gain error of a 40-sample tail at each corner, in %.

    After the trim a sample keeps its quantisation residual, uniform within
    half the largest step, the error of the segments that its code exchanges
    against code 16, and at the corner the returned mismatch and the drift.
    """
    back = {name: value for name, _, value, _ in mismatch_rows}
    figures, rows = [], []
    for block_corner in CORNERS:
        trim = library.trimmed(block_corner)
        gain_trim, code = trim_code(library, design, block_corner)
        there = solve(design, library.of(block_corner), VDD, UNIT_POINT, MID_CODE)
        drift = abs(math.log(there.gain / gain_trim)) * 100
        half = max(steps(design)) / 2
        exchange = exchange_sigma(design, trim)
        sigma = math.hypot(back[block_corner.name], exchange)
        value = tail(half, sigma) + drift
        figures.append(Figure("gain", block_corner.name, value, limit, "%",
                              where=f"half step {half:.2f} %, sigma {sigma:.2f} %, "
                                    f"drift {drift:.2f} %"))
        rows.append((block_corner.name, half, back[block_corner.name], exchange, drift, value))
    return figures, rows


def trim_budget(library, design, mismatch_rows):
    """LSB, span and its centre, k range, and the quad_wide fault outside the span."""
    sigma = {name: total for name, total, _, _ in mismatch_rows}
    low_side = -math.log(design.k(0)) * 100
    high_side = math.log(design.k(31)) * 100
    figures = [Figure("LSB", "every code", max(steps(design)), LSB_MAX, "%"),
               Figure("k(0)", "every code", design.k(0), K_RANGE[0], "", sense="min"),
               Figure("k(31)", "every code", design.k(31), K_RANGE[1], "")]
    rows = []
    for block_corner in CORNERS:
        gain, code = trim_code(library, design, block_corner)
        shift = math.log(gain) * 100
        room = min(low_side - shift, high_side + shift)
        need = SPAN_SIGMAS * sigma[block_corner.name]
        figures.append(Figure("span", block_corner.name, room, need, "%", sense="min",
                              where=f"untrimmed gain {gain:.4f}, code {code}"))
        rows.append((block_corner.name, gain, code, low_side - shift, high_side + shift, need))
        wide = math.log(WIDE_FACTOR) * 100 - max(low_side - shift, high_side + shift)
        figures.append(Figure("quad_wide", block_corner.name, wide, 0.0, "%", sense="min",
                              where="ln 1.5 beyond the longer side"))
    centre = (low_side - high_side) / 2
    return figures, rows, (low_side, high_side, centre)


def dac_budget(library, design, gain_rows, limit):
    """sigma of the 15-to-16 exchange against the most that the gain row allows."""
    figures, rows = [], []
    by_name = {row[0]: row for row in gain_rows}
    for block_corner in CORNERS:
        trim = library.trimmed(block_corner)
        _, half, back, exchange, drift, _ = by_name[block_corner.name]

        # largest exchange sigma that still meets the row
        if tail(half, back) + drift > limit:
            allowed = 0.0
        else:
            low, high = 0.0, 10.0
            for _ in range(60):
                middle = 0.5 * (low + high)
                if tail(half, math.hypot(back, middle)) + drift <= limit:
                    low = middle
                else:
                    high = middle
            allowed = low
        if allowed > 0:
            need = design.unit.area * (exchange / allowed) ** 2
            where = f"unit of {design.unit.area:g} um2, at least {need:.1f} um2 needed"
        else:
            where = "no unit area meets the row"
        figures.append(Figure("DAC exchange", block_corner.name, exchange, allowed, "%",
                              where=where))

        there = library.of(block_corner)
        ratio_trim, ratio_there = shape_ratio(design, trim), shape_ratio(design, there)
        rows.append((block_corner.name, ratio_trim, ratio_there,
                     abs(ratio_there / ratio_trim - 1) * MID_CODE / (design.base + MID_CODE) * 100))
    return figures, rows


def shape_ratio(design, corner):
    """Current of the 5 um x 5 um probe over the unit's at the base leg's V_SG and V_SD."""
    point = solve(design, corner, VDD, UNIT_POINT, MID_CODE)
    part = next(part for part in point.parts if part.name == "PB")
    vsg = corner[design.unit.name].vgs_at(part.current, part.vds)
    return corner[SHAPE_PROBE.name].current(vsg, part.vds) / part.current


def settle_time(taus, to=SETTLE_TO):
    """1 % settling of a chain of first-order sections after a unit step, in s.

    The step response of the chain is the distribution of a sum of
    exponential delays, so it is built by convolving their densities.
    """
    taus = list(taus)
    if not taus or any(not (tau > 0 and math.isfinite(tau)) for tau in taus):
        raise SizingError(f"time constants must be positive numbers: {taus}")
    total = sum(taus)
    dt = total / 2000
    time = np.arange(0.0, 16 * total, dt)
    size = 2 * len(time)
    spectrum = np.ones(size // 2 + 1, dtype=complex)
    delay = 0.0
    for tau in taus:
        if tau < 4 * dt:
            delay += tau
            continue
        # probability of each bin, exactly
        weights = np.exp(-time / tau) - np.exp(-(time + dt) / tau)
        spectrum *= np.fft.rfft(weights, size)
    density = np.fft.irfft(spectrum, size)[:len(time)]
    remaining = 1 - np.cumsum(density)
    late = np.flatnonzero(remaining > to)
    index = late[-1] + 1 if len(late) else 0
    if index >= len(time):
        raise SizingError("the chain does not settle inside its window")
    return float(index * dt) + delay


def node_taus(design, corner, point, code):
    """Capacitance, conductance and time constant of each node after the step."""
    parts = {part.name: part for part in point.parts}
    quad, follower = corner[design.quad.name], corner[design.follower.name]
    unit, pcascode = corner[design.unit.name], corner[design.pcascode.name]
    ncascode = corner[design.ncascode.name]

    def gm(curve, part):
        return part.current / slope_at(curve, part)

    units = design.inputs + design.base + design.units_on(code)
    pin = corner.mim * design.pin_cap ** 2
    i_out = point.i_out
    load_gm = i_out / quad.slope(i_out, 0.7)
    nodes = [
        ("I_A pin", follower.cgg + pin, gm(quad, parts["MA"]),
         "gate of FA and the pin capacitor, driven by MA"),
        ("a", quad.cgg, gm(follower, parts["FA"]), "gate of MA, driven by FA"),
        ("I_B pin, b", quad.cgg, gm(quad, parts["MB"]),
         "gate of MO, driven by MB, whose own gate moves with its source"),
        ("I_C pin", follower.cgg + pin, gm(quad, parts["MC"]),
         "gate of FC and the pin capacitor, driven by MC"),
        ("c", quad.cgg, gm(follower, parts["FC"]), "gate of MC, driven by FC"),
        ("d_o", ncascode.cgg, gm(ncascode, parts["NK"]), "source of NK"),
        ("m, DAC gate line", units * unit.cgg, point.i_loop / slope_at(unit, parts["PI"]),
         f"gates of {units} units, driven by the input leg"),
        ("q", pcascode.cgg, gm(pcascode, parts["POC"]), "source of POC"),
        ("load", LOAD_C + quad.cgg, load_gm, "1 pF and a quad-size diode"),
    ]
    return [(name, c, g, c / g, what) for name, c, g, what in nodes]


def settling_budget(library, design, limit):
    figures, rows = [], []
    for block_corner in CORNERS:
        corner = library.of(block_corner)
        _, code = trim_code(library, design, block_corner)
        point = solve(design, corner, VDD, STEP[1], code)
        nodes = node_taus(design, corner, point, code)
        value = settle_time([tau for _, _, _, tau, _ in nodes]) * 1e6
        slowest = max(nodes, key=lambda node: node[3])
        figures.append(Figure("settling", block_corner.name, value, limit, "us",
                              where=f"slowest node {slowest[0]}, tau {slowest[3] * 1e6:.2f} us"))
        rows.append((block_corner.name, nodes, value))
    return figures, rows


def line_budget(library, design, limit):
    """Largest output change for VDD from 3.0 V to 3.6 V, with and without the cascode."""
    figures, rows = [], []
    bare = replace(design, cascode=False)
    for block_corner in CORNERS:
        corner = library.of(block_corner)
        _, code = trim_code(library, design, block_corner)
        found = {}
        for label, variant_design in (("cascode", design), ("bare", bare)):
            changes = []
            for inputs in (UNIT_POINT, FULL_POINT):
                for v_out in OUT_HOLD:
                    low = solve(variant_design, corner, VDD_LOW, inputs, code, v_out)
                    high = solve(variant_design, corner, VDD_HIGH, inputs, code, v_out)
                    changes.append((error_pct(high.i_out, low.i_out), inputs, v_out))
            found[label] = max(changes, key=lambda item: item[0])
        value, inputs, v_out = found["cascode"]
        figures.append(Figure("line", block_corner.name, value, limit, "%",
                              where=f"{describe(inputs)}, I_OUT pin at {v_out:g} V"))
        rows.append((block_corner.name, value, found["bare"][0]))
    return figures, rows


def headroom_budget(library, design):
    """Saturation margin of every device and the highest pin at VDD = 3.0 V."""
    figures, rows = [], []
    for block_corner in CORNERS:
        corner = library.of(block_corner)
        points = [solve(design, corner, VDD_LOW, FULL_POINT, code, v_out, saturation=True)
                  for code in (0, 31) for v_out in OUT_HOLD]
        parts = [(part, point) for point in points for part in point.parts]
        part, point = min(parts, key=lambda item: item[0].margin)
        figures.append(Figure("saturation", block_corner.name, part.margin, 0.0, "V",
                              sense="min", where=f"{part.name}, code {point.code}, "
                                                 f"I_OUT pin at {point.v_out:g} V"))
        pins = []
        for inputs in grid_points():
            point = solve(design, corner, VDD_LOW, inputs, 31, OUT_HOLD[-1])
            for pin in ("pin_a", "pin_b", "pin_c"):
                pins.append((point.nodes[pin], pin, inputs))
        value, pin, inputs = max(pins, key=lambda item: item[0])
        figures.append(Figure("pin voltage", block_corner.name, value, PIN_MAX, "V",
                              where=f"{PIN_NAMES[pin]} at {describe(inputs)}"))
        rows.append((block_corner.name, points[-1]))
    return figures, rows


PIN_NAMES = {"pin_a": "I_A", "pin_b": "I_B", "pin_c": "I_C"}


def supply_budget(library, design, limit):
    figures = []
    for block_corner in CORNERS:
        corner = library.of(block_corner)
        found = max(((solve(design, corner, VDD, inputs, 31).supply, inputs)
                     for inputs in grid_points()), key=lambda item: item[0])
        figures.append(Figure("supply", block_corner.name, found[0] * 1e6, limit, "uA",
                              where=f"code 31, {describe(found[1])}"))
    return figures


STARTUP_LEAK = 1.0        # % of the reference current, once running
STARTUP_PULL = 100e-9     # A, at least, with the reference dead


def startup_budget(library, design):
    figures = []
    for block_corner in CORNERS:
        corner = library.of(block_corner)
        for vdd in (VDD_LOW, VDD_HIGH):
            found = startup(design, corner, vdd)
            figures.append(Figure("start-up leakage", f"{block_corner.name}, {vdd:g} V",
                                  found["leak"] / found["i_ref"] * 100, STARTUP_LEAK, "%"))
            figures.append(Figure("start-up pull", f"{block_corner.name}, {vdd:g} V",
                                  found["pull"] * 1e9, STARTUP_PULL * 1e9, "nA", sense="min"))
    return figures


# -----------------------------------------------------------------------------
# Area
# -----------------------------------------------------------------------------

PACKING     = 3.0         # plain devices: outline times this, for spacing and wiring
ARRAY_PACK  = 2.0         # mirror array units, with dummies at the row ends
RES_PITCH   = 2.0         # um, one strip of the serpentine resistor
MIM_SPACE   = 2.0         # um, around each MIM capacitor
ROUTING     = 1.25        # whole block, for the wiring between groups
QUAD_NETS   = 14          # column lines beside the quad


def device_box(geometry):
    return dev.outline(geometry.w / geometry.nf, geometry.l, geometry.nf)


def island(geometry):
    """Pitch area of one device in its own deep n-well ring."""
    width, height = quad_cell.clear_box(*device_box(geometry))
    grow = 2 * ring.DNWELL_EDGE + kit.DNWELL_SPACE
    return (width + grow) * (height + grow)


def quad_area(design, units=2, rows=2, dummy_fingers=2):
    """Outline of the quad cell, by the placement rules of translinear_quad."""
    fingers = QUAD_FINGERS // units
    finger = design.quad.w / QUAD_FINGERS
    unit = quad_cell.clear_box(*dev.outline(finger, design.quad.l, fingers))
    dummy = quad_cell.clear_box(*dev.outline(finger, design.quad.l, dummy_fingers))
    grow = 2 * ring.DNWELL_EDGE + kit.DNWELL_SPACE
    tracks = QUAD_NETS if rows <= units else 2 + 3 * (4 * units // rows)
    y_source = kit.NFET_5V_EDGE + quad_cell.BAR_INSET
    track_base = unit[1] + ring.OUTER + 0.4
    pitch = max(unit[1] + grow,
                track_base + (tracks - 1) * quad_cell.TRACK_PITCH + quad_cell.WIRE / 2 + 0.3
                + y_source - quad_cell.WIRE / 2)
    per_row = 4 * units // rows
    row_right = per_row * (unit[0] + grow) + 2 * (dummy[0] + grow) - grow + ring.OUTER
    substrate = quad_cell.SUB_GAP + ring.TAP_WIDTH
    width = (ring.OUTER + row_right + quad_cell.EDGE_GAP + QUAD_NETS * quad_cell.TRACK_PITCH
             + substrate * 2)
    top = (rows - 1) * pitch + track_base + (tracks - 1) * quad_cell.TRACK_PITCH + 1.0
    height = ring.OUTER + top + substrate * 2
    return width * height


def area_budget(design, limit):
    plain = lambda geometry, count=1: count * math.prod(device_box(geometry)) * PACKING
    sink_group = replace(design.sink, nf=design.tail_units, w=design.sink.w * design.tail_units)
    reference = replace(design.sink, nf=design.ratio, w=design.sink.w * design.ratio)
    units = design.inputs + design.base + sum(BITS)
    groups = [
        ("quad, four devices in two units each, with dummies", quad_area(design)),
        ("followers FA and FC, each in its own deep n-well", 2 * island(design.follower)),
        ("cascode NK and the stack under its gate, each in its own deep n-well",
         island(design.ncascode) + design.stack_count * island(design.stack)),
        ("reference NR2 in its own deep n-well", island(reference)),
        ("sinks NA and NC, NR1, NP, start-up and inverter nfets",
         plain(sink_group, 2) + plain(design.sink, 2) + plain(design.hold)
         + plain(design.switch, 1 + len(BITS))),
        (f"mirror and DAC array, {units} units", units * math.prod(device_box(design.unit))
         * ARRAY_PACK),
        ("cascodes, bias pfets, start-up stack, and the pass, pull-up and inverter pfets",
         plain(design.pcascode, 2) + plain(design.pbias, 2) + plain(design.pdiode)
         + plain(design.pstack) + plain(design.pstart, design.start_stack)
         + plain(design.unit, 3 * len(BITS))),
        ("reference resistor", design.squares * design.res_width * RES_PITCH),
        ("MIM capacitors on the I_A and I_C pins", 2 * (design.pin_cap + MIM_SPACE) ** 2),
    ]
    subtotal = sum(area for _, area in groups)
    value = subtotal * ROUTING
    return [Figure("area", "layout", value, limit, "um2")], groups, subtotal


# -----------------------------------------------------------------------------
# Every budget
# -----------------------------------------------------------------------------

@dataclass
class Budgets:
    figures: dict           # budget group -> figures
    details: dict


def run_budgets(library, design, limits):
    transfer, shape = transfer_budget(library, design, limits["transfer_error"])
    mismatch, mismatch_rows = mismatch_budget(library, design)
    gain, gain_rows = gain_budget(library, design, limits["gain_error"], mismatch_rows)
    trim, trim_rows, span = trim_budget(library, design, mismatch_rows)
    dac, dac_rows = dac_budget(library, design, gain_rows, limits["gain_error"])
    settling, settling_rows = settling_budget(library, design, limits["settling"])
    line, line_rows = line_budget(library, design, limits["line_change"])
    headroom, headroom_rows = headroom_budget(library, design)
    supply = supply_budget(library, design, limits["supply_current"])
    start = startup_budget(library, design)
    area, area_rows, subtotal = area_budget(design, limits["area"])
    options = trades(library, design, limits)
    predicted = model_rows(library, design, gain_rows)
    figures = {"transfer": transfer, "mismatch": mismatch, "gain": gain, "trim": trim,
               "dac": dac, "settling": settling, "line": line, "headroom": headroom,
               "supply": supply, "start-up": start, "area": area}
    details = {"shape": shape, "mismatch": mismatch_rows, "gain": gain_rows,
               "trim": trim_rows, "span": span, "dac": dac_rows, "settling": settling_rows,
               "line": line_rows, "headroom": headroom_rows, "area": (area_rows, subtotal),
               "trades": options, "model": predicted}
    return Budgets(figures, details)


TRADE_BASES = (80, 100, 120, 160)


def trades(library, design, limits):
    """Gain, settling and area of other base legs and of a 900 um2 quad."""
    rows = []
    options = ([(design.quad, design.unit, base) for base in TRADE_BASES]
               + [(design.quad, LARGE_UNIT, design.base), (LARGE_QUAD, design.unit, design.base)])
    for quad, unit, base in options:
        option = replace(design, quad=quad, unit=unit, base=base, inputs=base + MID_CODE)
        option = centred(library, option)
        _, mismatch_rows = mismatch_budget(library, option)
        gain, _ = gain_budget(library, option, limits["gain_error"], mismatch_rows)
        settling, _ = settling_budget(library, option, limits["settling"])
        area, _, _ = area_budget(option, limits["area"])
        rows.append((option, max(steps(option)), worst(gain), worst(settling), area[0]))
    return rows


def missed(budgets):
    return [figure for group in budgets.figures.values() for figure in group if not figure.met]


# -----------------------------------------------------------------------------
# Datasheet
# -----------------------------------------------------------------------------

COMMAND = "python3 -m ensemble_loops.sizing --doc doc/sizing.md"


def table(intro, header, rows):
    lines = [intro, "", "| " + " | ".join(header) + " |",
             "| " + " | ".join("---" for _ in header) + " |"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines) + "\n"


def number(value, digits=3):
    return f"{value:.{digits}g}"


def fixed(value, places=2):
    return f"{value:.{places}f}"


def verdict(figure):
    return "met" if figure.met else "**missed**"


def figure_rows(figures, places=2):
    return [(figure.corner, f"{fixed(figure.value, places)} {figure.unit}".strip(),
             f"{'at most' if figure.sense == 'max' else 'at least'} "
             f"{fixed(figure.limit, places)} {figure.unit}".strip(),
             f"{fixed(figure.margin, places)} {figure.unit}".strip(), verdict(figure),
             figure.where) for figure in figures]


FIGURE_HEADER = ("corner", "figure", "limit", "margin", "verdict", "where")


def device_rows(design):
    roles = [
        (design.quad, "MA, MB, MC, MO", "loop devices, each in its own deep n-well, body on source"),
        (design.follower, "FA, FC", "followers that close the loop at a and c, own deep n-wells"),
        (design.sink, "NA, NC, NR1, NR2, NP",
         f"nfet unit; NA and NC hold {design.tail_units} units, NR2 {design.ratio}"),
        (design.hold, "NS2", "holds the start-up node low once the reference runs"),
        (design.switch, "NS3, NI0 to NI4", "start-up pull-down and the trim inverters"),
        (design.ncascode, "NK", "nfet cascode on the drain of MO, own deep n-well"),
        (design.stack, "NK1 to NK3", "diodes that set the gate of NK at the quad's current "
                                     "density, own deep n-wells"),
        (design.unit, "PI, PB, PS, PP, PT, PN",
         f"mirror and DAC unit; input leg {design.inputs}, base leg {design.base}, segments 1, "
         "2, 4, 8 and 16 units; PP0 to PP4 pass the gate line to the segments, PT0 to PT4 "
         "tie them off, PN0 to PN4 in the trim inverters"),
        (design.pcascode, "PIC, POC", "low-voltage cascodes of the input leg and the output"),
        (design.pbias, "PR1, PR2", "reference mirror"),
        (design.pstack, "PK", "copy of the reference into the stack, about a tenth"),
        (design.pdiode, "PD", "diode that sets the pfet cascode gate"),
        (design.pstart, "PS1", f"start-up pull-up, {design.start_stack} in series"),
    ]
    return [(names, geometry.kind, number(geometry.w), number(geometry.l), geometry.nf, role)
            for geometry, names, role in roles]


def report_text(library, design, budgets):
    out = []
    add = out.append
    details = budgets.details
    figures = budgets.figures
    add("# Hand sizing of the multiplier/divider\n")
    add(f"This file is generated by `{COMMAND}`, which `make` runs. Do not edit it. Every "
        "figure below comes from that command's ngspice runs of the kit's combined models "
        "(one run for each of tt, ss and ff, each at 27 C and at the temperatures of its "
        "corners) and from the hand calculation in ensemble_loops/sizing.py on those curves. "
        "No figure here is a simulation of the block.\n")

    add("## 1. Topology\n")
    add("The loop is stacked: V_GS,A + V_GS,B = V_GS,C + V_GS,OUT. MA and MC sit on VSS, "
        "MB stands on node a, the gate of MA, and MO stands on node c, the gate of MC. MB is "
        "diode-connected, so the I_B pin is its gate b, which also drives MO. Each loop "
        "device sits in its own deep n-well with its body on its source. The I_A and I_C "
        "pins are the drains of MA and MC. The nfet followers FA and FC close the loop: each "
        "has its gate on the drain of its loop device and its source on that device's gate, "
        "and a sink from the bias carries the follower's current together with the current "
        "of the device stacked above. Every pin then sits at most two gate-source voltages "
        "above VSS. An alternating loop was rejected because its middle node falls below VSS "
        "whenever I_C exceeds I_A by more than about exp(0.2 V / n U_T), which the range of "
        "20 nA to 500 nA asks for.\n")
    add("The current of MO runs through the nfet cascode NK, whose gate is held by three "
        "stacked diodes, so the drain of MO does not follow VDD. A pfet mirror with "
        "low-voltage cascodes turns it round to the I_OUT pin. The input leg and the base leg "
        "are made of the same unit as the five binary DAC segments (Section 6 gives the "
        "reason), and each bit of TRIM[4:0] connects its segment's gates to the mirror gate "
        "line through a pfet pass device, driven by an inverter, or ties them to VDD through "
        "a pfet. An nfet pass device would not conduct there, because the gate line sits "
        "within a threshold of VDD. The bias is a "
        f"self-biased reference of two nfets (ratio {design.ratio}) and a high-resistance "
        f"poly resistor of {number(design.squares)} squares. Its start-up device NS3 pulls "
        "the pfet gate of the reference down while the start-up node is high; NS2, a copy of "
        "the reference diode, holds that node low once current flows, against a stack of "
        f"{design.start_stack} long pfets. No gate buffer is placed, because the gate line "
        "settles inside its budget without one (Section 8).\n")
    add(f"A MIM capacitor of {number(design.pin_cap)} um by {number(design.pin_cap)} um "
        "sits on each of the I_A and I_C pins. Without it the loop of each follower grew "
        "away from its operating point within 3 us in a transient of the schematic at tt, "
        "because the pin carries little more than the gate of the follower and the drain "
        "of its loop device. 0.2 pF held the operating point, but after the supply ramp of "
        "the step bench at ff_cold the output then wandered for more than 200 us, so about "
        "0.5 pF is placed (signoff sim of the step bench on the schematic, 2026-12-23).\n")
    add(table("The devices are listed in the table below (W in um over all fingers).",
              ("devices", "type", "W", "L", "nf", "role"), device_rows(design)))

    add("## 2. Loop device\n")
    rows = []
    for corner in CORNERS:
        quad = library.of(corner)[design.quad.name]
        rows.append((corner.name, fixed(quad.vgs_at(20e-9, 1.0), 3) + " V",
                     fixed(quad.vgs_at(500e-9, 1.0), 3) + " V",
                     fixed(quad.slope(100e-9, 1.0) * 1e3, 1) + " mV",
                     number(quad.cgg * 1e12) + " pF"))
    add(table(f"One quad device (W = {number(design.quad.w)} um, L = {number(design.quad.l)} um, "
              f"nf = {design.quad.nf}) at V_DS = 1 V gives the figures below. The gate "
              "capacitance is taken at 150 nA.",
              ("corner", "V_GS at 20 nA", "V_GS at 500 nA", "n U_T at 100 nA", "C_gg"), rows))

    add("## 3. Transfer error\n")
    add("The transfer error is found from the curves at every point of the transfer grid "
        "{20, 50, 100, 200, 500} nA whose ideal output lies in 20 nA to 500 nA, with every "
        "device at its own V_DS, after a trim at 27 C with the code that the calibration "
        "would choose. The 500 nA points are repeated with the I_OUT pin at 1.6 V.\n")
    add(table("The largest error of reading at each corner is listed below.",
              FIGURE_HEADER, figure_rows(figures["transfer"])))
    add(table("The four loop devices alone, all at V_DS = 1 V and without trim, give the "
              "errors below. This part is compared with an ngspice loop in the unit tests.",
              ("corner", "largest error", "where"),
              [(name, fixed(value) + " %", describe(inputs)) for name, value, inputs
               in details["shape"]]))

    add("## 4. Mismatch\n")
    add(f"Each signal-path device contributes sigma(V_T) / (n U_T) to sigma(ln G), with "
        f"A_VT = {A_VT['nfet'] * 1e3:g} mV um for the nfet and {A_VT['pfet'] * 1e3:g} mV um "
        "for the pfet, and n U_T taken from the curves at its own current. The trim at 27 C "
        "removes it, and sigma(V_T) (1 / n U_T at the corner - 1 / n U_T at 27 C) returns.\n")
    rows = [(name, fixed(total) + " %", fixed(back) + " %") for name, total, back, _
            in details["mismatch"]]
    add(table("The sum at 27 C on the corner's process, and the part that returns, are "
              "listed below.", ("corner", "sigma(ln G) at 27 C", "returned at the corner"),
              rows))
    add(table("Against the target of the plan they give the figures below.", FIGURE_HEADER,
              figure_rows(figures["mismatch"])))
    cold = next(row for row in details["mismatch"] if row[0] == "ss_cold")
    add(table("At ss_cold each entry contributes as below (PI and PB stand for the whole "
              "input leg and the output legs at code 16).",
              ("entry", "sigma at 27 C", "returned at -40 C"),
              [(name, fixed(total, 3) + " %", fixed(back, 3) + " %") for name, total, back
               in cold[3]]))

    low_side, high_side, centre = details["span"]
    add("## 5. Trim span and LSB\n")
    add(f"The output scale is k(code) = ({design.base} + code) / {design.base + MID_CODE}, "
        f"against an input leg of {design.inputs} units, so k runs from "
        f"{fixed(design.k(0), 3)} to {fixed(design.k(31), 3)}. The span reaches "
        f"{fixed(low_side)} % below code 16 and {fixed(high_side)} % above it, and the "
        "input leg is chosen so that the untrimmed gain at tt lies near the middle of the "
        "span in log.\n")
    add(table("The figures of the trim are listed below. The span figure is the shorter "
              "side left over the corner's untrimmed gain at 27 C, against 4.5 sigma(ln G). "
              "The quad_wide figure is how far a device 1.5 times wider lands outside the "
              "span.", FIGURE_HEADER, figure_rows(figures["trim"], 3)))

    add("## 6. DAC unit\n")
    add("The calibration chooses its code from the nominal k(code), so a sample keeps the "
        "mismatch of the segments that its code exchanges against code 16. Code 15 exchanges "
        "the 16-unit segment for the 15 units below it, 31 units in all, so its sigma is "
        "sqrt(31) unit sigmas over the output's units, the most of any code.\n")
    add(table("Against the most that the gain row allows at each corner it gives the "
              "figures below.", FIGURE_HEADER, figure_rows(figures["dac"], 3)))
    add(table(f"A segment unit of {number(SHAPE_PROBE.w)} um by {number(SHAPE_PROBE.l)} um "
              f"beside base and input legs of {number(design.unit.w)} um by "
              f"{number(design.unit.l)} um units was also swept. Its current over the leg "
              "unit's, at the same V_SG and V_SD, moves with temperature as below, and the last "
              "column gives the gain drift that the 16-unit segment would add at code 16. "
              "Every leg therefore uses the one unit.",
              ("corner", "ratio at 27 C", "ratio at the corner", "drift at code 16"),
              [(name, fixed(trim, 3), fixed(there, 3), fixed(drift) + " %")
               for name, trim, there, drift in details["dac"]]))

    add("## 7. Gain error after trim\n")
    add("A sample trimmed at 27 C keeps a quantisation residual, uniform within half the "
        "largest code step, and the error of the segments exchanged by its code (Section 6). "
        "At the corner the returned mismatch of Section 4 adds to it. The figure is the level "
        "that one sample in 80 exceeds, the tail of a 40-sample run, plus the drift of the "
        "nominal gain from 27 C to the corner. The drift is added in full and the exchange "
        "of code 15 is taken for every sample, so the figure errs high.\n")
    add(table("The figures at each corner are listed below. The row binds at tt, ss_cold and "
              "ff_hot.", FIGURE_HEADER, figure_rows(figures["gain"])))

    add(table(f"The mismatch model of ensemble_loops/model.py draws {model.SAMPLES} samples "
              f"(seed {model.SEED}) from the same A_VT, areas and n U_T, trims each at 27 C "
              "with the calibration's code relation and reads it at the corner, with the "
              "drift of the nominal gain. The level that one sample in 80 exceeds is compared "
              "below with the hand figure of the table above, which adds the drift in full.",
              ("corner", "model sigma(ln G) at 27 C", "codes", "model level",
               "hand figure"),
              [(name, fixed(sigma) + " %", f"{low} to {high}", fixed(level) + " %",
                fixed(hand) + " %") for name, sigma, low, high, level, hand
               in details["model"]]))

    add("## 8. Settling\n")
    add("Each node is a first-order section with its gate capacitance from the curves and "
        "the transconductance of the device that drives it, after I_A steps to 200 nA with "
        "I_B = I_C = 100 nA. The sections are taken in cascade, and the 1 % settling time of "
        "the chain is found by convolving their responses. It leaves out slewing and the "
        "coupling between the loops, so the step bench on the schematic, not this figure, "
        "decides the settling row.\n")
    add(table("The settling time at each corner is listed below.", FIGURE_HEADER,
              figure_rows(figures["settling"])))
    tt_nodes = next(row for row in details["settling"] if row[0] == "tt")[1]
    add(table("At tt the nodes are as below.", ("node", "capacitance", "transconductance",
                                                "tau", "what"),
              [(name, number(c * 1e12) + " pF", number(g * 1e6) + " uS",
                fixed(tau * 1e6, 3) + " us", what) for name, c, g, tau, what in tt_nodes]))

    add("## 9. Line change\n")
    add(table("The output change for VDD from 3.0 V to 3.6 V, at the unit point and with all "
              "inputs at 500 nA, with the I_OUT pin at 1.0 V and at 1.6 V, is listed below.",
              FIGURE_HEADER, figure_rows(figures["line"], 3)))
    add(table("Without the nfet cascode the drain of MO follows VDD, and the same points "
              "give the changes below.", ("corner", "with the cascode", "without it"),
              [(name, fixed(value, 3) + " %", fixed(bare, 3) + " %")
               for name, value, bare in details["line"]]))

    add("## 10. Headroom\n")
    add(table("Every device is checked at VDD = 3.0 V with all inputs at 500 nA, codes 0 and "
              "31, and the I_OUT pin at 1.0 V and 1.6 V. The saturation voltage is where the "
              "current falls 2 % below its saturated line. The pins are checked over the whole "
              "grid at VDD = 3.0 V.", FIGURE_HEADER, figure_rows(figures["headroom"], 3)))
    point = next(row for row in details["headroom"] if row[0] == "ss_cold")[1]
    add(table("At ss_cold, VDD = 3.0 V, code 31 and the I_OUT pin at 1.6 V, every device "
              "is as below (V_SD for a pfet).", ("device", "current", "V_DS", "V_DS,sat",
                                                 "margin"),
              [(part.name, number(part.current * 1e9) + " nA", fixed(part.vds, 3) + " V",
                fixed(part.vdsat, 3) + " V", fixed(part.margin, 3) + " V")
               for part in point.parts]))

    add("## 11. Bias and start-up\n")
    add("Once the reference runs, NS2 holds the start-up node low against PS1, and NS3, "
        "which pulls the pfet gate of the reference down, must leak less than 1 % of the "
        "reference current. With the reference dead NS2 is off, PS1 takes the node to VDD, "
        "and NS3 must sink at least 100 nA.\n")
    add(table("The start-up figures at VDD = 3.0 V and 3.6 V are listed below.",
              FIGURE_HEADER, figure_rows(figures["start-up"])))

    add("## 12. Supply current\n")
    add(table("The supply current counts both followers, the mirror input and output legs, "
              "both branches of the reference, the copies into the stack and the pfet cascode "
              "gate, and the start-up stack. It is the largest over "
              "the transfer grid with code 31 at VDD = 3.3 V.", FIGURE_HEADER,
              figure_rows(figures["supply"])))

    groups, subtotal = details["area"]
    add("## 13. Area\n")
    add(table(f"The area is estimated from the device outlines of Magic's generator, with the "
              f"deep n-well rings and their {kit.DNWELL_SPACE:g} um spacing, plain devices at "
              f"{PACKING:g} times their outline, the array units at {ARRAY_PACK:g} times, and "
              f"{ROUTING:g} times the sum for wiring between groups.", ("group", "area"),
              [(name, f"{area:.0f} um2") for name, area in groups]
              + [("sum", f"{subtotal:.0f} um2")]))
    add(table("Against the area row it gives the figure below.", FIGURE_HEADER,
              figure_rows(figures["area"], 0)))

    add("## 14. Trade-offs\n")
    add("A larger base leg or unit lowers the LSB or the exchange error of Section 6 but "
        "loads the DAC gate line and adds area, and a larger quad lowers the mismatch but "
        "loads node b and the quad-size diode of the load. The gain error cannot be brought inside its row by "
        "either without missing settling or area, so the sizing keeps the base leg at "
        f"{design.base} units, the smallest whose largest step stays at or below 1 %, the unit "
        f"at {number(design.unit.w)} um by {number(design.unit.l)} um, and the quad at "
        f"{number(design.quad.w * design.quad.l)} um2.\n")
    add(table("The other choices give the worst figures below (W / L in um).",
              ("quad W / L", "unit W / L", "base leg", "largest step", "gain error", "settling",
               "area"),
              [(f"{number(option.quad.w)} / {number(option.quad.l)}",
                f"{number(option.unit.w)} / {number(option.unit.l)}", option.base,
                fixed(step) + " %", f"{fixed(gain.value)} % ({gain.corner})",
                f"{fixed(settling.value)} us ({settling.corner})", f"{area.value:.0f} um2")
               for option, step, gain, settling, area in details["trades"]]))

    add("## 15. Summary\n")
    rows = []
    kinds = {}
    for group in figures.values():
        for figure in group:
            kinds.setdefault(figure.budget, []).append(figure)
    for name, group in kinds.items():
        found = worst(group)
        rows.append((name, found.corner, f"{fixed(found.value, 3)} {found.unit}".strip(),
                     f"{fixed(found.limit, 3)} {found.unit}".strip(),
                     f"{fixed(found.margin, 3)} {found.unit}".strip(), verdict(found)))
    add(table("Each budget's worst corner and margin are listed below.",
              ("budget", "worst corner", "figure", "limit", "margin", "verdict"), rows))
    gone = missed(budgets)
    if gone:
        add(table("The figures that the sizing misses are listed below. The gain error stays "
                  "open in signoff/pending under its row.",
                  ("budget", "corner", "figure", "limit"),
                  [(figure.budget, figure.corner, f"{fixed(figure.value, 3)} {figure.unit}",
                    f"{fixed(figure.limit, 3)} {figure.unit}") for figure in gone]))
    else:
        add("The sizing meets every budget at every corner.\n")
    return "\n".join(out).rstrip() + "\n"


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ensemble_loops.sizing",
                                     description="Hand sizing of the multiplier/divider.")
    parser.add_argument("--doc", help="write the sizing datasheet here")
    parser.add_argument("--run-dir", help="keep each process's ngspice run under this folder")
    parser.add_argument("--ngspice", default="ngspice", help="ngspice executable")
    args = parser.parse_args(argv)

    try:
        library, design = sized(args.run_dir, args.ngspice)
        budgets = run_budgets(library, design, spec_limits())
    except SizingError as error:
        print(f"sizing failed: {error}", file=sys.stderr)
        return 1

    text = report_text(library, design, budgets)
    if args.doc:
        Path(args.doc).write_text(text)
    kinds = {}
    for group in budgets.figures.values():
        for figure in group:
            kinds.setdefault(figure.budget, []).append(figure)
    for name, group in kinds.items():
        found = worst(group)
        print(f"{name:<17} {found.corner:<16} {found.value:10.3f} {found.unit:<4} "
              f"limit {found.limit:8.3f}  margin {found.margin:8.3f}  "
              f"{'met' if found.met else 'MISSED'}")
    return 0


def sized(run_dir=None, ngspice="ngspice"):
    """The block's curves at every corner and its design with the input leg centred."""
    design = block_design()
    library = load(design, run_dir, ngspice)
    design = centred(library, design)
    library.design = design
    return library, design


def block_design():
    w, l = pick_size()
    return Design(quad=Geometry("quad", "nfet", w, l, QUAD_FINGERS, 150e-9))


def centred(library, design):
    """Input leg whose untrimmed gain at tt sits in the middle of the span in log."""
    tt = library.corner("tt", TRIM_TEMP)
    gain = solve(design, tt, VDD, UNIT_POINT, MID_CODE).gain
    middle = -(math.log(design.k(0)) + math.log(design.k(31))) / 2
    inputs = round(design.inputs * gain / math.exp(middle))
    return replace(design, inputs=inputs)


if __name__ == "__main__":
    sys.exit(main())
