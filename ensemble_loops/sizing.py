# -----------------------------------------------------------------------------
# sizing.py   Loop device sweeps and quad size
# -----------------------------------------------------------------------------

import argparse
import contextlib
import math
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import numpy as np

from . import kit, netlist


class SizingError(RuntimeError):
    pass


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


CORNERS = (
    Corner("tt",      "tt",  27.0),
    Corner("ss_cold", "ss", -40.0),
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

# A safety net only. Expiry raises, and no figure is returned.
TIMEOUT = 120         # s

SWEEP_FILE = "sweep.dat"

ERROR_LINE = re.compile(r"\s*error\b", re.IGNORECASE)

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
        low, high = kit.NFET_5V_RANGE["fingers"]
        if not (isinstance(device.nf, int) and low <= device.nf <= high):
            raise SizingError(f"{device.name}: nf = {device.nf} lies outside {low} to {high}")
        finger = device.w / device.nf
        low, high = kit.NFET_5V_RANGE["w"]
        if not low <= finger <= high:
            raise SizingError(f"{device.name}: finger width {finger:g} um lies outside "
                              f"{low} to {high} um")
        low, high = kit.NFET_5V_RANGE["l"]
        if not low <= device.l <= high:
            raise SizingError(f"{device.name}: L = {device.l:g} um lies outside {low} to {high} um")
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
# ngspice
# -----------------------------------------------------------------------------

def run_ngspice(deck, run_dir, output, ngspice="ngspice", timeout=TIMEOUT):
    """Run one deck in batch mode in run_dir and return the path of its output file."""
    executable = shutil.which(ngspice)
    if executable is None:
        raise SizingError(f"ngspice not found: '{ngspice}' is not on PATH")

    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    result = run_dir / output
    if result.exists():
        result.unlink()
    deck_path = run_dir / "deck.spice"
    deck_path.write_text(deck)

    try:
        done = subprocess.run([executable, "-b", deck_path.name], cwd=run_dir,
                              capture_output=True, text=True, timeout=timeout,
                              stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise SizingError(f"ngspice timed out after {timeout} s on {deck_path}")
    (run_dir / "ngspice.log").write_text(done.stdout + done.stderr)

    # ngspice can report a bad line and still exit with 0
    errors = [line.strip() for line in (done.stdout + done.stderr).splitlines()
              if ERROR_LINE.match(line)]
    if done.returncode != 0 or errors:
        reason = "; ".join(errors[:4]) or done.stderr.strip()[-400:] or f"exit {done.returncode}"
        raise SizingError(f"ngspice failed on {deck_path}: {reason}")

    if not result.exists():
        raise SizingError(f"ngspice wrote no output file {result}")
    return result


def read_table(path, names, rows):
    """Read a wrdata file with a header of vector names into a rows x columns array."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"sweep file missing: {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise SizingError(f"sweep file empty: {path}")

    header = [name.lower() for name in lines[0]]
    if header != [name.lower() for name in names]:
        raise SizingError(f"{path}: header {' '.join(lines[0])} does not match "
                          f"{' '.join(names)}")

    table = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise SizingError(f"{path}, line {number}: {len(fields)} columns, "
                              f"expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SizingError(f"{path}, line {number}: not a number in '{' '.join(fields)}'")
        if not all(math.isfinite(value) for value in values):
            raise SizingError(f"{path}, line {number}: NaN or infinite value")
        table.append(values)

    if len(table) != rows:
        raise SizingError(f"{path}: {len(table)} points, expected {rows}")
    return np.array(table)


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
# Command line
# -----------------------------------------------------------------------------

def sweep_all(devices, run_dir=None, ngspice="ngspice"):
    results = {}
    for corner in CORNERS:
        folder = Path(run_dir) / corner.name if run_dir is not None else None
        results[corner.name] = sweep(corner, devices, folder, ngspice=ngspice)
    return results


def table_text(devices, results):
    header = (f"{'corner':<9} {'device':<10} {'W um':>6} {'L um':>5} {'nf':>3}  "
              f"{'V_GS 20 nA':>10}  {'V_GS 500 nA':>11}  {'nU_T 2-point':>12}  {'nU_T local':>10}")
    lines = [header, "-" * len(header)]
    for corner in CORNERS:
        for device in devices:
            found = results[corner.name][device.name]
            lines.append(f"{corner.name:<9} {device.name:<10} {device.w:>6g} {device.l:>5g} "
                         f"{device.nf:>3}  {found.vgs_low:>8.3f} V  {found.vgs_high:>9.3f} V  "
                         f"{found.slope_two_point * 1e3:>9.1f} mV  "
                         f"{found.slope_local * 1e3:>7.1f} mV")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ensemble_loops.sizing",
                                     description="Sweep the loop device and pick the quad size.")
    parser.add_argument("--run-dir", help="keep each corner's run under this folder")
    parser.add_argument("--ngspice", default="ngspice", help="ngspice executable")
    args = parser.parse_args(argv)

    size = pick_size()
    devices = (REFERENCE, quad_device(size))
    try:
        results = sweep_all(devices, args.run_dir, args.ngspice)
    except SizingError as error:
        print(f"sizing failed: {error}", file=sys.stderr)
        return 1

    w, l = size
    print(table_text(devices, results))
    print()
    print(f"quad pick: W = {w:g} um, L = {l:g} um, W/L = {w / l:g}, W L = {w * l:g} um2 "
          f"(targets W/L >= {MIN_RATIO}, W L >= {MIN_AREA} um2, "
          f"L from {', '.join(f'{length:g}' for length in LENGTHS)} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
