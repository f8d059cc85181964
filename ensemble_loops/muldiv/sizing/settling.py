# -----------------------------------------------------------------------------
# settling.py   Settling of the node chain after the step
# -----------------------------------------------------------------------------

import math

import numpy as np

from ...flow.spice_run import SizingError
from ..design import VDD
from ..operating_point import slope_at, solve
from .corners import CORNERS, LOAD, trim_code
from .figure import Figure
from .transfer import describe, grid_points

STEP      = ((100e-9, 100e-9, 100e-9), (200e-9, 100e-9, 100e-9))
LOAD_C    = 1e-12         # F, beside the bench's diode-connected load
SETTLE_TO = 0.01
MARGIN    = 45.0          # degrees, phase margin of each follower loop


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
    quad_a, quad_b, quad_c, quad_out = (corner[geometry.name] for geometry in design.loop())
    load, follower = corner[LOAD.name], corner[design.follower.name]
    unit, pcascode = corner[design.unit.name], corner[design.pcascode.name]
    ncascode = corner[design.ncascode.name]

    def gm(curve, part):
        return part.current / slope_at(curve, part)

    units = design.inputs + design.base + design.units_on(code)
    pin = corner.mim * design.pin_cap ** 2
    i_out = point.i_out
    load_gm = i_out / load.slope(i_out, 0.7)
    nodes = [
        ("I_A pin", follower.cgg + pin, gm(quad_a, parts["MA"]),
         "gate of FA and the pin capacitor, driven by MA"),
        ("a", quad_a.cgg, gm(follower, parts["FA"]), "gate of MA, driven by FA"),
        ("I_B pin, b", quad_out.cgg, gm(quad_b, parts["MB"]),
         "gate of MO, driven by MB, whose own gate moves with its source"),
        ("I_C pin", follower.cgg + pin, gm(quad_c, parts["MC"]),
         "gate of FC and the pin capacitor, driven by MC"),
        ("c", quad_c.cgg, gm(follower, parts["FC"]), "gate of MC, driven by FC"),
        ("d_o", ncascode.cgg, gm(ncascode, parts["NK"]), "source of NK"),
        ("m, DAC gate line", units * unit.cgg, point.i_loop / slope_at(unit, parts["PI"]),
         f"gates of {units} units, driven by the input leg"),
        ("q", pcascode.cgg, gm(pcascode, parts["POC"]), "source of POC"),
        ("load", LOAD_C + load.cgg, load_gm, "1 pF and the bench's diode"),
    ]
    return [(name, c, g, c / g, what) for name, c, g, what in nodes]


def follower_loops(design, corner, point):
    """Phase margin of the loops at the I_A and I_C pins, in degrees.

    Each pin integrates the difference between its input and its loop
    device's current on the pin capacitance, and its follower drives the loop
    device's gate with one pole of its own. That node also carries the gate of
    the device that stands on it (MB on a, MO on c), because the gate of that
    device, node b, is held only by MB's small conductance at low I_B.
    """
    parts = {part.name: part for part in point.parts}
    quad_a, quad_b, quad_c, quad_out = (corner[geometry.name] for geometry in design.loop())
    follower = corner[design.follower.name]
    pin = follower.cgg + corner.mim * design.pin_cap ** 2
    margins = {}
    for name, loop, quad, above, gate in (("A", "MA", quad_a, quad_b, "FA"),
                                          ("C", "MC", quad_c, quad_out, "FC")):
        crossing = parts[loop].current / slope_at(quad, parts[loop]) / pin
        pole = parts[gate].current / slope_at(follower, parts[gate]) / (quad.cgg + above.cgg)
        margins[name] = 90.0 - math.degrees(math.atan(crossing / pole))
    return margins


def margin_budget(library, design, target=MARGIN):
    """Least phase margin of the follower loops over the transfer grid, at each corner."""
    figures = []
    for block_corner in CORNERS:
        corner = library.of(block_corner)
        _, code = trim_code(library, design, block_corner)
        found = []
        for inputs in grid_points():
            point = solve(design, corner, VDD, inputs, code)
            for name, margin in follower_loops(design, corner, point).items():
                found.append((margin, name, inputs))
        margin, name, inputs = min(found, key=lambda item: item[0])
        figures.append(Figure("follower margin", block_corner.name, margin, target, "deg",
                              sense="min", where=f"loop at I_{name}, {describe(inputs)}"))
    return figures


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

