# -----------------------------------------------------------------------------
# transfer.py   Transfer error over the grid
# -----------------------------------------------------------------------------

from ..design import MIN_AREA, MIN_RATIO, OUT_HOLD, VDD, weak_inversion
from ..operating_point import solve
from .corners import CORNERS, trim_code
from .figure import Figure

GRID      = (20e-9, 50e-9, 100e-9, 200e-9, 500e-9)
OUT_LOW   = 20e-9
OUT_HIGH  = 500e-9


# -----------------------------------------------------------------------------
# Loop of four devices from one curve
# -----------------------------------------------------------------------------

def loop_output(curves, i_a, i_b, i_c, vds=1.0):
    """I_OUT of the four loop devices at one V_DS, V_GS,A + V_GS,B - V_GS,C."""
    quad_a, quad_b, quad_c, quad_out = curves
    vgs = quad_a.vgs_at(i_a, vds) + quad_b.vgs_at(i_b, vds) - quad_c.vgs_at(i_c, vds)
    return quad_out.current(vgs, vds)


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
# Budget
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

        curves = [corner[geometry.name] for geometry in design.loop()]
        loop = max(((error_pct(loop_output(curves, *inputs), inputs[0] * inputs[1] / inputs[2]),
                     inputs) for inputs in grid_points()), key=lambda item: item[0])
        shape.append((block_corner.name, loop[0], loop[1]))
    return figures, shape


def weak_inversion_budget(design):
    """W/L and W L of every loop device against the targets of the plan."""
    figures = []
    for name, ratio, area in weak_inversion(design):
        figures.append(Figure("loop W/L", name, ratio, MIN_RATIO, "", sense="min"))
        figures.append(Figure("loop W L", name, area, MIN_AREA, "um2", sense="min"))
    return figures


def describe(inputs):
    return "I_A, I_B, I_C = " + ", ".join(f"{current * 1e9:g}" for current in inputs) + " nA"

