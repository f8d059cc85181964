# -----------------------------------------------------------------------------
# line.py   Line change and headroom
# -----------------------------------------------------------------------------

from dataclasses import replace

from ..calibration import MID_CODE
from ..design import FULL_POINT, OUT_HOLD, UNIT_POINT, VDD, VDD_HIGH, VDD_LOW
from ..operating_point import solve
from .corners import CORNERS, trim_code
from .figure import Figure
from .transfer import describe, error_pct, grid_points

PIN_MAX   = 1.6           # V, every current pin at VDD = 3.0 V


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

        # the input cascode at the unit point, where the gain row is read
        point = solve(design, corner, VDD, UNIT_POINT, MID_CODE, saturation=True)
        cascode = next(part for part in point.parts if part.name == "PIC")
        figures.append(Figure("input cascode", block_corner.name, cascode.margin, 0.0, "V",
                              sense="min", where="PIC at the unit point, VDD = 3.3 V"))
        rows.append((block_corner.name, points[-1]))
    return figures, rows


PIN_NAMES = {"pin_a": "I_A", "pin_b": "I_B", "pin_c": "I_C"}
