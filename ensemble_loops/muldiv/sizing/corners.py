# -----------------------------------------------------------------------------
# corners.py   Corners and the swept curves of the block
# -----------------------------------------------------------------------------

import math
from dataclasses import dataclass, replace
from pathlib import Path

from ...flow import curves
from ...flow.curves import Geometry
from ...flow.spice_run import SizingError
from ..calibration import MID_CODE
from ..design import TRIM_TEMP, UNIT_POINT, VDD, array_params, block_design, code_for
from ..operating_point import CornerCurves, solve

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    process: str          # section of the combined model library
    temp: float           # C


# the five locked corners, each at VDD = 3.3 V
CORNERS = (
    Corner("tt",      "tt",  27.0),
    Corner("ss_cold", "ss", -40.0),
    Corner("ss_hot",  "ss",  85.0),
    Corner("ff_cold", "ff", -40.0),
    Corner("ff_hot",  "ff",  85.0),
)

# corners where the gain row binds
GAIN_CORNERS = ("tt", "ss_cold", "ff_hot")

# a 5 um x 5 um pfet beside the unit, for the shape budget, and the
# step bench's load, which keeps its size whatever the quad becomes
SHAPE_PROBE = Geometry("shape", "pfet", 5.0, 5.0, 1, 1e-9)
LOAD        = Geometry("load", "nfet", 200.0, 2.0, 20, 200e-9)
PROBES      = (SHAPE_PROBE, LOAD)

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


def load(design, run_dir=None, ngspice="ngspice", extra=()):
    """Curves of the design's devices, the probes and any extra geometry, every process."""
    geometries = {}
    for geometry in design.geometries() + list(PROBES) + list(extra):
        if geometries.setdefault(geometry.name, geometry) != geometry:
            raise SizingError(f"two geometries are named {geometry.name}")
    processes = {}
    for process in ("tt", "ss", "ff"):
        folder = Path(run_dir) / process if run_dir is not None else None
        processes[process] = curves.run(process, temps_of(process), list(geometries.values()),
                                        folder, ngspice=ngspice)
    return Library(processes, design)


# -----------------------------------------------------------------------------
# Sized block
# -----------------------------------------------------------------------------

def trim_code(library, design, block_corner):
    """Untrimmed gain at 27 C with code 16, and the code that it asks for."""
    point = solve(design, library.trimmed(block_corner), VDD, UNIT_POINT, MID_CODE)
    return point.gain, code_for(point.gain, design)


def sized(run_dir=None, ngspice="ngspice", extra=()):
    """The block's curves at every corner and its design with the input leg centred."""
    design = block_design()
    library = load(design, run_dir, ngspice, extra)
    design = centred(library, design)
    library.design = design
    return library, design


def centred(library, design):
    """Input leg whose untrimmed gain at tt sits nearest the middle of the span in log,
    among the counts that the output array arranges."""
    tt = library.corner("tt", TRIM_TEMP)
    gain = solve(design, tt, VDD, UNIT_POINT, MID_CODE).gain
    middle = -(math.log(design.k(0)) + math.log(design.k(31))) / 2
    return replace(design, inputs=arranged(design, design.inputs * gain / math.exp(middle)))


def arranged(design, target, reach=3):
    """The input leg count nearest target that the output array arranges."""
    for inputs in sorted(range(math.floor(target) - reach, math.ceil(target) + reach + 1),
                         key=lambda count: (abs(count - target), count)):
        try:
            array_params(replace(design, inputs=inputs))
        except SizingError:
            continue
        return inputs
    raise SizingError(f"no input leg near {target:.1f} units arranges the output array")
