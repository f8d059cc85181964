# -----------------------------------------------------------------------------
# sweep.py   Reference sweep of one nfet and its figures
# -----------------------------------------------------------------------------

import contextlib
import math
import tempfile
from dataclasses import dataclass

import numpy as np

from ...flow import curves, kit, netlist
from ...flow.curves import Geometry
from ...flow.spice_run import TIMEOUT, SizingError, read_table, run_ngspice
from ..design import FINGER_W


@dataclass(frozen=True)
class Device:
    name: str
    w: float              # um, all fingers
    l: float              # um
    nf: int


REFERENCE = Device("reference", 50.0, 2.0, 10)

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


def quad_device(size):
    w, l = size
    return Device("quad", w, l, round(w / FINGER_W))
