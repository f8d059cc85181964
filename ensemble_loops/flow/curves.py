# -----------------------------------------------------------------------------
# curves.py   Swept device curves of the kit's models
# -----------------------------------------------------------------------------

import contextlib
import math
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit, netlist
from .spice_run import SizingError, read_table, run_ngspice


# -----------------------------------------------------------------------------
# Geometries and sweep grid
# -----------------------------------------------------------------------------

PFET_5V = "sky130_fd_pr__pfet_g5v0d10v5"
RES_XHIGH = "sky130_fd_pr__res_xhigh_po"

MODELS = {"nfet": kit.NFET_5V, "pfet": PFET_5V}

# resistor and capacitor corner that goes with each process in the locked corners
RES_CORNER = {"tt": "nom", "ss": "high", "ff": "low"}

VGS_STEP = 0.002          # V
VGS_STOP = 3.6            # V
POINTS   = round(VGS_STOP / VGS_STEP) + 1

# drain voltages of every swept device; the diode column is V_DS = V_GS
VDS_GRID = (0.05, 0.1, 0.15, 0.2, 0.3, 0.45, 0.7, 1.0, 1.6, 2.4)

# resistor probe, one square count
RES_PROBE_W = 0.35        # um
RES_PROBE_L = 100.0       # um
RES_PROBE_V = 1.0         # V

# MIM capacitor probe, read by a one-point AC run
MIM = "sky130_fd_pr__cap_mim_m3_1"
MIM_PROBE_SIDE = 10.0     # um
MIM_PROBE_FREQ = 1e6      # Hz

FLOOR = 1e-15             # A, below this a point carries no slope


@dataclass(frozen=True)
class Geometry:
    name: str
    kind: str             # nfet or pfet
    w: float              # um, all fingers
    l: float              # um
    nf: int = 1
    probe: float = 100e-9  # A, operating current of the capacitance probe

    @property
    def model(self):
        return MODELS[self.kind]

    @property
    def area(self):
        return self.w * self.l


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def node(geometry, index):
    return f"d_{geometry.name}_{index}"


def source(geometry, index):
    return f"vd_{geometry.name}_{index}"


def deck(process, temps, geometries, res="nom"):
    """One deck that sweeps every geometry at every drain voltage and temperature."""
    if process not in ("tt", "ss", "ff"):
        raise SizingError(f"unknown process '{process}'")
    if res not in ("nom", "high", "low"):
        raise SizingError(f"unknown resistor corner '{res}'")
    names = [geometry.name for geometry in geometries]
    if not geometries or len(set(names)) != len(names):
        raise SizingError(f"geometry names must be present and distinct: {names}")

    models = kit.combined_models()
    lines = [f"* device curves, process {process}, resistors {res}",
             f".lib {models} {process}",
             f".include {models.parent / 'continuous' / f'parameters_res_{res}.spice'}",
             f".include {models.parent / 'continuous' / f'parameters_cap_{res}.spice'}",
             "vgn gn 0 0", "vgp gp 0 0"]
    for geometry in geometries:
        check_geometry(geometry)
        gate, sign = ("gn", 1) if geometry.kind == "nfet" else ("gp", -1)
        for index, vds in enumerate(VDS_GRID):
            lines.append(f"{source(geometry, index)} {node(geometry, index)} 0 {sign * vds:g}")
            lines.append(netlist.mosfet(f"{geometry.name}_{index}", node(geometry, index), gate,
                                        "0", "0", geometry.model, geometry.w, geometry.l,
                                        geometry.nf))
        index = len(VDS_GRID)
        lines.append(f"{source(geometry, index)} {node(geometry, index)} {gate} 0")
        lines.append(netlist.mosfet(f"{geometry.name}_{index}", node(geometry, index), gate,
                                    "0", "0", geometry.model, geometry.w, geometry.l,
                                    geometry.nf))
        # diode at its probe current, for the gate capacitance
        current = f"{geometry.probe:.6g}"
        probe = f"c_{geometry.name}"
        if geometry.kind == "nfet":
            lines.append(f"i_{probe} 0 {probe} {current}")
        else:
            lines.append(f"i_{probe} {probe} 0 {current}")
        lines.append(netlist.mosfet(f"{probe}", probe, probe, "0", "0", geometry.model,
                                    geometry.w, geometry.l, geometry.nf))
    lines.append("vcap capn 0 dc 0 ac 1")
    lines.append(f"XCprobe capn 0 {MIM} w={MIM_PROBE_SIDE:g} l={MIM_PROBE_SIDE:g}")
    lines.append(f"vres res 0 {RES_PROBE_V:g}")
    lines.append(f"XRprobe res 0 0 {RES_XHIGH} w={RES_PROBE_W:g} l={RES_PROBE_L:g}")

    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               "option numdgt=10"]
    nfets = [geometry for geometry in geometries if geometry.kind == "nfet"]
    pfets = [geometry for geometry in geometries if geometry.kind == "pfet"]
    for temp in temps:
        tag = temp_tag(temp)
        control.append(f"option temp={temp:g}")
        for kind, group, gate, stop in (("nfet", nfets, "vgn", VGS_STOP),
                                        ("pfet", pfets, "vgp", -VGS_STOP)):
            if not group:
                continue
            control.append(f"dc {gate} 0 {stop:g} {math.copysign(VGS_STEP, stop):g}")
            control.append(f"wrdata {kind}_{tag}.dat " + " ".join(
                f"i({source(geometry, index)})" for geometry in group
                for index in range(len(VDS_GRID) + 1)))
        control.append("op")
        control.append(f"wrdata op_{tag}.dat i(vres) " + " ".join(
            f"v(c_{geometry.name}) "
            f"@m.xc_{geometry.name}.m{geometry.model}[cgg] "
            f"@m.xc_{geometry.name}.m{geometry.model}[gm]" for geometry in geometries))
        control.append(f"ac lin 1 {MIM_PROBE_FREQ:g} {MIM_PROBE_FREQ:g}")
        control.append(f"let cprobe = abs(imag(i(vcap))) / (2 * pi * {MIM_PROBE_FREQ:g})")
        control.append(f"wrdata ac_{tag}.dat cprobe")
    control += ["quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def temp_tag(temp):
    return f"m{-temp:g}" if temp < 0 else f"p{temp:g}"


def check_geometry(geometry):
    """Refuse a device outside the generator's ranges, which the pfet shares."""
    if geometry.kind not in MODELS:
        raise SizingError(f"{geometry.name}: kind '{geometry.kind}' is neither nfet nor pfet")
    low, high = kit.NFET_5V_RANGE["fingers"]
    if not (isinstance(geometry.nf, int) and low <= geometry.nf <= high):
        raise SizingError(f"{geometry.name}: nf = {geometry.nf} lies outside {low} to {high}")
    low, high = kit.NFET_5V_RANGE["l"]
    if not low <= geometry.l <= high:
        raise SizingError(f"{geometry.name}: L = {geometry.l:g} um lies outside {low} to {high} um")
    finger = geometry.w / geometry.nf
    low, high = kit.NFET_5V_RANGE["w"]
    if not low <= finger <= high:
        raise SizingError(f"{geometry.name}: finger width {finger:g} um lies outside "
                          f"{low} to {high} um")
    if not geometry.probe > 0:
        raise SizingError(f"{geometry.name}: probe current must be positive")


# -----------------------------------------------------------------------------
# One device's curves at one temperature
# -----------------------------------------------------------------------------

class Curve:
    """Drain current of one geometry over V_GS and V_DS, magnitudes for both kinds."""

    def __init__(self, geometry, vgs, table, cgg, label=None):
        self.geometry = geometry
        self.label = label or geometry.name
        self.vgs = np.asarray(vgs, dtype=float)
        table = np.abs(np.asarray(table, dtype=float))
        if table.shape != (len(VDS_GRID) + 1, len(self.vgs)):
            raise SizingError(f"{self.label}: curve table has shape {table.shape}")
        if not np.all(np.isfinite(table)):
            raise SizingError(f"{self.label}: NaN or infinite current")
        self.table = table[:-1]
        self.diode_current = table[-1]
        self.log = np.log(np.maximum(self.table, FLOOR))
        self.diode_log = np.log(np.maximum(self.diode_current, FLOOR))
        if not (cgg > 0 and math.isfinite(cgg)):
            raise SizingError(f"{self.label}: gate capacitance {cgg!r} is not positive")
        self.cgg = cgg

    # current at V_GS and V_DS, linear in V_DS on ln I_D
    def current(self, vgs, vds):
        return float(math.exp(np.interp(vgs, self.vgs, self.column(vds))))

    def column(self, vds):
        """ln I_D over the V_GS grid at one V_DS."""
        if vds < VDS_GRID[0]:
            raise SizingError(f"{self.label}: V_DS = {vds:.3f} V lies below the swept "
                              f"{VDS_GRID[0]:g} V")
        vds = min(vds, VDS_GRID[-1])
        upper = min(max(int(np.searchsorted(VDS_GRID, vds)), 1), len(VDS_GRID) - 1)
        lower = upper - 1
        share = (vds - VDS_GRID[lower]) / (VDS_GRID[upper] - VDS_GRID[lower])
        return self.log[lower] + share * (self.log[upper] - self.log[lower])

    def vgs_at(self, current, vds=None):
        """Gate voltage that gives current at V_DS; None means diode-connected."""
        if not current > 0:
            raise SizingError(f"{self.label}: current {current!r} is not positive")
        if vds is None:
            return self._invert(self.diode_log, current)
        return self._invert(self.column(vds), current)

    def _invert(self, log_curve, current):
        target = math.log(current)
        if log_curve[-1] < target:
            raise SizingError(f"{self.label}: diode never reaches {current:.3g} A")
        last = int(np.argmax(log_curve >= target))
        lower = np.flatnonzero(log_curve[:last] < target - 0.2)
        if last == 0 or not len(lower):
            raise SizingError(f"{self.label}: {current:.3g} A lies below the sweep")
        first = int(lower[-1])
        segment = log_curve[first:last + 1]
        if np.any(np.diff(segment) <= 0):
            raise SizingError(f"{self.label}: current does not rise monotonically "
                              f"near {current:.3g} A")
        return float(np.interp(target, segment, self.vgs[first:last + 1]))

    def slope(self, current, vds=1.0):
        """n U_T at current: V_GS per e-fold of I_D, over +-10 % of current.

        vds None means diode-connected, as in vgs_at.
        """
        return ((self.vgs_at(current * 1.1, vds) - self.vgs_at(current / 1.1, vds))
                / (2 * math.log(1.1)))

    def drain_sensitivity(self, current, vds):
        """d ln I_D / d V_DS at fixed V_GS, per volt, around vds."""
        vgs = self.vgs_at(current, vds)
        step = 0.05
        low, high = max(vds - step, VDS_GRID[0]), min(vds + step, VDS_GRID[-1])
        return (math.log(self.current(vgs, high)) - math.log(self.current(vgs, low))) / (high - low)

    def vdsat(self, current, reference=1.0, drop=0.02):
        """Smallest V_DS whose current lies within drop of the saturated line.

        The line runs through the current at reference with the slope in V_DS
        found there, so drain-induced barrier lowering does not count.
        """
        vgs = self.vgs_at(current, reference)
        slope = self.drain_sensitivity(current, reference)
        columns = np.array([np.interp(vgs, self.vgs, row) for row in self.log])
        grid = np.linspace(VDS_GRID[0], reference, 400)
        values = np.interp(grid, VDS_GRID, columns)
        top = float(np.interp(reference, VDS_GRID, columns))
        line = top + slope * (grid - reference)
        inside = np.flatnonzero(values >= line + math.log(1 - drop))
        if not len(inside):
            raise SizingError(f"{self.label}: no saturation below {reference:g} V")
        return float(grid[inside[0]])


# -----------------------------------------------------------------------------
# One process: every geometry at every temperature
# -----------------------------------------------------------------------------

@dataclass
class ProcessCurves:
    process: str
    res: str
    curves: dict              # (temp, geometry name) -> Curve
    sheet: dict               # temp -> ohm per square of the xhigh_po resistor
    mim: dict                 # temp -> F per um2 of the MIM capacitor, edges included

    def at(self, temp, name):
        try:
            return self.curves[(temp, name)]
        except KeyError:
            raise SizingError(f"no curve of {name} at {temp:g} C, process {self.process}")


def run(process, temps, geometries, run_dir=None, ngspice="ngspice", timeout=180):
    """Sweep every geometry at every temperature in one ngspice run."""
    res = RES_CORNER[process]
    text = deck(process, temps, geometries, res)
    if run_dir is None:
        folder = tempfile.TemporaryDirectory(prefix=f"curves_{process}_")
    else:
        folder = contextlib.nullcontext(run_dir)
    with folder as path:
        path = Path(path)
        last = f"ac_{temp_tag(temps[-1])}.dat"
        run_ngspice(text, path, last, ngspice=ngspice, timeout=timeout)
        return read_run(path, process, temps, geometries)


def read_run(path, process, temps, geometries):
    path = Path(path)
    res = RES_CORNER[process]
    curves = {}
    sheet = {}
    mim = {}
    for temp in temps:
        tag = temp_tag(temp)
        tables = {}
        for kind in ("nfet", "pfet"):
            group = [geometry for geometry in geometries if geometry.kind == kind]
            if not group:
                continue
            names = ["v-sweep"] + [f"i({source(geometry, index)})" for geometry in group
                                   for index in range(len(VDS_GRID) + 1)]
            table = read_table(path / f"{kind}_{tag}.dat", names, POINTS)
            sweep = np.abs(table[:, 0])
            expected = VGS_STEP * np.arange(POINTS)
            if np.max(np.abs(sweep - expected)) > VGS_STEP * 1e-3:
                raise SizingError(f"{path / f'{kind}_{tag}.dat'}: gate sweep does not follow "
                                  f"0 to {VGS_STOP:g} V in {VGS_STEP:g} V steps")
            width = len(VDS_GRID) + 1
            for position, geometry in enumerate(group):
                start = 1 + position * width
                tables[geometry.name] = (expected, table[:, start:start + width].T)

        # the op plot's scale is the first node of the deck
        names = ["gn", "i(vres)"]
        for geometry in geometries:
            names += [f"v(c_{geometry.name})",
                      f"@m.xc_{geometry.name}.m{geometry.model}[cgg]",
                      f"@m.xc_{geometry.name}.m{geometry.model}[gm]"]
        op = read_table(path / f"op_{tag}.dat", names, 1)[0]
        if not op[1] != 0:
            raise SizingError(f"{path / f'op_{tag}.dat'}: no current in the resistor probe")
        sheet[temp] = RES_PROBE_W / RES_PROBE_L * RES_PROBE_V / abs(op[1])
        capacitance = read_table(path / f"ac_{tag}.dat", ["frequency", "cprobe"], 1)[0][1]
        if not capacitance > 0:
            raise SizingError(f"{path / f'ac_{tag}.dat'}: no capacitance in the MIM probe")
        mim[temp] = capacitance / MIM_PROBE_SIDE ** 2
        for position, geometry in enumerate(geometries):
            vgs, table = tables[geometry.name]
            cgg = op[3 + 3 * position]
            curves[(temp, geometry.name)] = Curve(geometry, vgs, table, cgg,
                                                  f"{process} {temp:g} C {geometry.name}")
    return ProcessCurves(process, res, curves, sheet, mim)
