# -----------------------------------------------------------------------------
# mismatch.py   Mismatch, trim span, DAC unit and gain error
# -----------------------------------------------------------------------------

import math

import numpy as np

from ...flow.spice_run import SizingError
from .. import model
from ..calibration import BITS, MID_CODE
from ..design import UNIT_POINT, VDD, sigma_vt
from ..operating_point import slope_at, solve
from .corners import CORNERS, GAIN_CORNERS, SHAPE_PROBE, trim_code
from .figure import Figure

# sample count of the gain row, and the share of one sample's tail
SAMPLES   = 40
TAIL      = 1 / (2 * SAMPLES)
BOUND_Z   = 1.645     # one-sided 95 %, on the model's tail level

SIGMA_TARGET = 1.4        # %, sigma(ln G) of the signal path at 27 C
SPAN_SIGMAS  = 4.5
LSB_MAX      = 1.0        # %
K_RANGE      = (0.68, 1.47)
WIDE_FACTOR  = 1.5        # the quad_wide fault


# -----------------------------------------------------------------------------
# Mismatch
# -----------------------------------------------------------------------------

def path_sigmas(design, corner, point):
    """sigma(V_T) and n U_T of each signal-path entry, with its weight in ln G."""
    entries = []
    parts = {part.name: part for part in point.parts}
    for name, geometry in zip(("MA", "MB", "MC", "MO"), design.loop()):
        part = parts[name]
        curve = corner[part.geometry]
        entries.append((name, sigma_vt(geometry), slope_at(curve, part), 1.0))
    unit = design.unit
    for name, count in (("PI", design.inputs), ("PB", design.base + MID_CODE)):
        part = parts[name]
        curve = corner[part.geometry]
        entries.append((name, sigma_vt(unit), slope_at(curve, part), 1 / math.sqrt(count)))
    return entries


def mismatch_budget(library, design):
    """sigma(ln G) at 27 C and the part that the trim leaves at each corner, in %.

    The trim takes out the search's weight times the error at 27 C, so the
    part left at the corner is sigma(V_T) (1 / n U_T at the corner - weight / n U_T at 27 C).
    """
    weight = design.search.weight
    rows = []
    for block_corner in CORNERS:
        trim, there = library.trimmed(block_corner), library.of(block_corner)
        at_trim = path_sigmas(design, trim, solve(design, trim, VDD, UNIT_POINT, MID_CODE))
        at_corner = path_sigmas(design, there, solve(design, there, VDD, UNIT_POINT, MID_CODE))
        entries, weighted = [], 0.0
        for (name, sigma, slope_trim, share), (_, _, slope_corner, _) in zip(at_trim, at_corner):
            part = sigma * share / slope_trim * 100
            entries.append((name, part,
                            sigma * share * (1 / slope_corner - weight / slope_trim) * 100))
            weighted += part ** 2 * slope_trim / slope_corner
        total = math.sqrt(sum(entry[1] ** 2 for entry in entries))
        back = math.sqrt(sum(entry[2] ** 2 for entry in entries))
        rows.append((block_corner.name, total, back, entries, weighted / total ** 2))
    figures = [Figure("mismatch", name, total, SIGMA_TARGET, "%") for name, total, *_ in rows]
    return figures, rows


def tail_level(errors, share=TAIL, z=BOUND_Z):
    """Level that a share of the errors exceed in magnitude, and its upper bound.

    The bound is the order statistic that the count of errors above the level
    reaches at z standard deviations of its binomial spread, so a level that
    lies within the draw's own scatter of a limit is not taken as met.
    """
    values = np.asarray(errors, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise SizingError("the tail level needs a list of finite errors")
    ordered = np.sort(np.abs(values))
    rank = math.ceil(len(ordered) * (1 - share) + z * math.sqrt(len(ordered) * share * (1 - share)))
    if rank > len(ordered):
        raise SizingError(f"{len(ordered)} errors are too few to bound the tail")
    return float(np.quantile(ordered, 1 - share)), float(ordered[rank - 1])


def balanced_weight(mismatch_rows):
    """Search weight that leaves equal shares of the error at the coldest and hottest gain
    corners: the mean of their n U_T ratios, 27 C over the corner."""
    ratios = [row[4] for row in mismatch_rows if row[0] in GAIN_CORNERS]
    if len(ratios) != len(GAIN_CORNERS):
        raise SizingError("the mismatch rows lack a corner of the gain row")
    return (max(ratios) + min(ratios)) / 2


def model_budget(library, design, gain_rows, limit):
    """The mismatch model's trimmed gain error at each corner, beside the hand figure.

    Where the gain row binds, the upper bound of the model's tail level is held
    against the row.
    """
    hand = {row[0]: row[-1] for row in gain_rows}
    figures, rows = [], []
    for block_corner in CORNERS:
        found = model.predict(model.corner_setting(library, design, block_corner))
        level, bound = tail_level(found.residual * 100)
        rows.append((block_corner.name, found.sigma_trim * 100, int(found.codes.min()),
                     int(found.codes.max()), level, bound, hand[block_corner.name]))
        if block_corner.name in GAIN_CORNERS:
            figures.append(Figure("model gain", block_corner.name, bound, limit, "%",
                                  where=f"level {level:.2f} %"))
    return figures, rows


# -----------------------------------------------------------------------------
# Gain error after trim
# -----------------------------------------------------------------------------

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
    against code 16, and at the corner the mismatch that the trim leaves and
    the drift. A search that measures two codes or more after code 16 keeps
    the better of the two codes around the exchanged segments, so half of
    their error is left.
    """
    back = {name: value for name, _, value, *_ in mismatch_rows}
    figures, rows = [], []
    for block_corner in CORNERS:
        trim = library.trimmed(block_corner)
        gain_trim, code = trim_code(library, design, block_corner)
        there = solve(design, library.of(block_corner), VDD, UNIT_POINT, MID_CODE)
        drift = abs(math.log(there.gain / gain_trim)) * 100
        half = max(steps(design)) / 2
        exchange = exchange_sigma(design, trim)
        left = exchange / 2 if design.search.steps >= 2 else exchange
        sigma = math.hypot(back[block_corner.name], left)
        value = tail(half, sigma) + drift
        figures.append(Figure("gain", block_corner.name, value, limit, "%",
                              where=f"half step {half:.2f} %, sigma {sigma:.2f} %, "
                                    f"drift {drift:.2f} %"))
        rows.append((block_corner.name, half, back[block_corner.name], exchange, drift, value))
    return figures, rows


# -----------------------------------------------------------------------------
# Trim span and DAC unit
# -----------------------------------------------------------------------------

def trim_budget(library, design, mismatch_rows):
    """LSB, span and its centre, k range, and the quad_wide fault outside the span."""
    sigma = {name: total for name, total, *_ in mismatch_rows}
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

