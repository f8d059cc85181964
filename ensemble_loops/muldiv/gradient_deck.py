# -----------------------------------------------------------------------------
# gradient_deck.py   Mirror under a threshold gradient in ngspice
# -----------------------------------------------------------------------------

import contextlib
import math
import tempfile
from numbers import Real
from pathlib import Path

from ..flow import kit, netlist
from ..flow.spice_run import SizingError, read_table, run_ngspice
from .design import TRIM_TEMP, UNIT_POINT, VDD, block_design


class GradientError(ValueError):
    pass


# input leg current at the unit point, I_A I_B / I_C
LEG_CURRENT = UNIT_POINT[0] * UNIT_POINT[1] / UNIT_POINT[2]

OUT_DROP = 1.0            # V, output drains below VDD
PROCESS  = "tt"
RESULT   = "gradient{}.dat"

# -----------------------------------------------------------------------------
# Checked inputs
# -----------------------------------------------------------------------------

def number(value, what):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise GradientError(f"{what}: {value!r} is not a finite number")
    return float(value)


def pair(value, what):
    if not isinstance(value, (tuple, list)) or len(value) != 2:
        raise GradientError(f"{what}: {value!r} is not a pair of numbers")
    return tuple(number(item, what) for item in value)


def checked_points(points, what):
    """Positions as (x, y) tuples in um; an empty or garbled list is refused."""
    if not isinstance(points, (tuple, list)):
        raise GradientError(f"{what}: expected a list of (x, y), got {type(points).__name__}")
    if not points:
        raise GradientError(f"{what}: no position")
    return [pair(point, f"{what}, item {index}") for index, point in enumerate(points, start=1)]


def checked_gradient(gradient):
    return pair(gradient, "gradient (dV_T/dx, dV_T/dy)")


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def deck(inputs, outputs, gradients, current=LEG_CURRENT, process=PROCESS, temp=TRIM_TEMP):
    """One mirror, solved without gradient and then under each gradient in turn."""
    inputs = checked_points(inputs, "input positions")
    outputs = checked_points(outputs, "output positions")
    gradients = [checked_gradient(gradient) for gradient in gradients]
    if not gradients:
        raise GradientError("no gradient to simulate")
    current = number(current, "input current")
    if current <= 0:
        raise GradientError(f"input current {current:g} A is not positive")

    every = inputs + outputs
    x0, y0 = [(min(point[axis] for point in every) + max(point[axis] for point in every)) / 2
              for axis in (0, 1)]
    unit = block_design().unit
    lines = [f"* {kit.PFET_5V} mirror, {len(inputs)} input and {len(outputs)} output units, "
             "threshold gradients",
             "* Characterisation bench only: the input current, the output drain and every",
             "* gate offset are ideal sources, and the cascodes are left out.",
             f".lib {kit.combined_models()} {process}",
             f".temp {temp:g}",
             "",
             f"vdd vdd 0 {VDD:g}",
             f"iin g 0 {current:.9g}",
             f"vout out 0 {VDD - OUT_DROP:g}"]

    # An offset source raises each unit's gate above the gate line, which acts
    # as a rise of |V_T| in a pfet.
    sources = []
    for leg, points, drain in (("i", inputs, "g"), ("o", outputs, "out")):
        lines.append("")
        for index, (x, y) in enumerate(points, start=1):
            gate = f"{leg}{index}"
            lines.append(f"v{gate} {gate} g 0")
            lines.append(netlist.mosfet(f"m{gate}", drain, gate, "vdd", "vdd", unit.model,
                                        unit.w, unit.l, unit.nf))
            sources.append((f"v{gate}", x - x0, y - y0))

    # Parsing grows faster than the unit count (six copies of the mirror took
    # 33 s, one took 0.5 s), so every gradient is applied by alter to one copy.
    # The errors are near 1e-5 of the output, hence the tight tolerances.
    control = ["", ".option reltol=1e-7 abstol=1e-18 vntol=1e-12",
               ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               "option numdgt=12", "op", f"wrdata {RESULT.format(0)} i(vout)"]
    for step, (gx, gy) in enumerate(gradients, start=1):
        control += [f"alter {name} = {gx * dx + gy * dy + 0.0:.9e}" for name, dx, dy in sources]
        control += ["op", f"wrdata {RESULT.format(step)} i(vout)"]
    control += ["quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def simulate(inputs, outputs, gradients, current=LEG_CURRENT, process=PROCESS, temp=TRIM_TEMP,
             run_dir=None, ngspice="ngspice"):
    """Simulated gain error under each gradient against none, as fractions."""
    text = deck(inputs, outputs, gradients, current, process, temp)
    if run_dir is None:
        folder = tempfile.TemporaryDirectory(prefix="gradient_")
    else:
        folder = contextlib.nullcontext(run_dir)
    with folder as path:
        path = Path(path)
        for step in range(len(gradients) + 1):
            (path / RESULT.format(step)).unlink(missing_ok=True)
        run_ngspice(text, path, RESULT.format(len(gradients)), ngspice=ngspice)
        found = [read_table(path / RESULT.format(step), ["vdd", "i(vout)"], 1)[0][1]
                 for step in range(len(gradients) + 1)]

    # ngspice counts the current into the plus node of vout, which the pfets feed
    if not all(value > 0 for value in found):
        raise SizingError(f"output currents {found} are not all positive")
    return [value / found[0] - 1 for value in found[1:]]
