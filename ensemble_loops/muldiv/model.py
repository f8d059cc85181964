# -----------------------------------------------------------------------------
# model.py   Mismatch model of the trimmed multiplier/divider
# -----------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from ..flow.kit import A_VT
from ..flow.spice_run import SizingError
from . import calibration
from .calibration import BITS, MID_CODE
from .design import LOOP, UNIT_POINT, VDD
from .operating_point import slope_at, solve

# ln G gains a device's ln alpha with these signs (Eq. 27)
SIGNS = {"A": -1, "B": -1, "C": +1, "OUT": +1}

SAMPLES = 4000      # draw of a prediction
SEED    = 1


# -----------------------------------------------------------------------------
# Inputs from the hand sizing
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Setting:
    """What the model needs of one corner, and of 27 C on the same process."""
    name: str
    quad_areas: tuple         # um2, W L of A, B, C and OUT
    unit_area: float          # um2, W L of one mirror and DAC unit
    inputs: int               # input leg units
    base: int                 # base leg units
    a_vt_n: float             # V um
    a_vt_p: float             # V um
    slope_quad_trim: float    # V, n U_T of a loop device at 27 C
    slope_quad: float         # V, at the corner
    slope_unit_trim: float    # V, n U_T of a unit at 27 C
    slope_unit: float         # V, at the corner
    gain_trim: float = 1.0    # nominal untrimmed gain at 27 C
    gain: float = 1.0         # nominal gain at the corner, code 16
    search: calibration.Search = calibration.SEARCH

    def __post_init__(self):
        if not (isinstance(self.quad_areas, tuple) and len(self.quad_areas) == len(LOOP)
                and all(isinstance(area, (int, float)) and area > 0 and math.isfinite(area)
                        for area in self.quad_areas)):
            raise SizingError(f"model setting {self.name}: quad_areas = {self.quad_areas!r} "
                              "is not four positive areas")
        for name in ("unit_area", "a_vt_n", "a_vt_p", "slope_quad_trim",
                     "slope_quad", "slope_unit_trim", "slope_unit", "gain_trim", "gain"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and value > 0 and math.isfinite(value)):
                raise SizingError(f"model setting {self.name}: {name} = {value!r} "
                                  "is not a positive number")
        for name in ("inputs", "base"):
            if not (isinstance(getattr(self, name), int) and getattr(self, name) > 0):
                raise SizingError(f"model setting {self.name}: {name} must be a positive count")
        if not isinstance(self.search, calibration.Search):
            raise SizingError(f"model setting {self.name}: search {self.search!r} is not a Search")


def corner_setting(library, design, block_corner):
    """What the model needs of one corner, from the hand sizing's curves."""
    trim, there = library.trimmed(block_corner), library.of(block_corner)
    cold = solve(design, trim, VDD, UNIT_POINT, MID_CODE)
    warm = solve(design, there, VDD, UNIT_POINT, MID_CODE)

    def slopes(point, corner):
        parts = {part.name: part for part in point.parts}
        return tuple(slope_at(corner[parts[name].geometry], parts[name]) for name in ("MA", "PI"))

    quad_trim, unit_trim = slopes(cold, trim)
    quad, unit = slopes(warm, there)
    return Setting(block_corner.name, tuple(geometry.area for geometry in design.loop()),
                   design.unit.area, design.inputs,
                   design.base, A_VT["nfet"], A_VT["pfet"], quad_trim, quad, unit_trim,
                   unit, cold.gain, warm.gain, design.search)


# -----------------------------------------------------------------------------
# Samples
# -----------------------------------------------------------------------------

@dataclass
class Samples:
    """Threshold offsets of every device in the gain path, one row a sample."""
    quad: np.ndarray          # samples x 4, V
    inputs: np.ndarray        # samples x input units, V
    base: np.ndarray          # samples x base units, V
    segments: list            # one samples x units array a bit, V


def draw(setting, count, seed):
    if not (isinstance(count, int) and count > 0):
        raise SizingError(f"sample count {count!r} must be a positive whole number")
    rng = np.random.default_rng(seed)
    sigma_quad = setting.a_vt_n / np.sqrt(np.array(setting.quad_areas))
    sigma_unit = setting.a_vt_p / math.sqrt(setting.unit_area)
    return Samples(quad=rng.normal(0.0, 1.0, (count, len(LOOP))) * sigma_quad,
                   inputs=rng.normal(0.0, sigma_unit, (count, setting.inputs)),
                   base=rng.normal(0.0, sigma_unit, (count, setting.base)),
                   segments=[rng.normal(0.0, sigma_unit, (count, bit)) for bit in BITS])


# -----------------------------------------------------------------------------
# Gain of every sample
# -----------------------------------------------------------------------------

def loop_log_gain(samples, slope):
    """ln of alpha_OUT alpha_C / (alpha_A alpha_B), with alpha = exp(-dV_T / n U_T)."""
    signs = np.array([SIGNS[name] for name in LOOP])
    return -(samples.quad * signs).sum(axis=1) / slope


def leg(offsets, slope):
    return np.exp(-offsets / slope).sum(axis=1)


def log_gain(samples, setting, code, wiring=None, trim=False):
    """ln G of every sample at a code, at 27 C (trim) or at the corner.

    wiring maps each bit of the code to the segment that it drives, so a
    swapped pair of trim lines can be modelled.
    """
    slope_quad = setting.slope_quad_trim if trim else setting.slope_quad
    slope_unit = setting.slope_unit_trim if trim else setting.slope_unit
    nominal = setting.gain_trim if trim else setting.gain
    wiring = tuple(range(len(BITS))) if wiring is None else tuple(wiring)
    if sorted(wiring) != list(range(len(BITS))):
        raise SizingError(f"wiring {wiring} is not an order of the five bits")

    output = leg(samples.base, slope_unit)
    for bit, segment in enumerate(wiring):
        if code >> bit & 1:
            output = output + leg(samples.segments[segment], slope_unit)
    mirror = np.log(output / leg(samples.inputs, slope_unit)
                    * setting.inputs / (setting.base + MID_CODE))
    return math.log(nominal) + loop_log_gain(samples, slope_quad) + mirror


@dataclass
class Prediction:
    name: str
    sigma_trim: float         # sigma(ln G) at 27 C, code 16
    codes: np.ndarray         # code of every sample
    residual: np.ndarray      # ln of the trimmed gain at the corner, every sample
    trimmed: np.ndarray = None    # ln of the trimmed gain at 27 C, every sample

    @property
    def worst(self):
        return float(np.max(np.abs(self.residual)))


def predict(setting, count=SAMPLES, seed=SEED, wiring=None):
    """Trim every sample at 27 C with the calibration's search, then read it at the corner."""
    samples = draw(setting, count, seed)
    at_trim = np.array([log_gain(samples, setting, code, wiring, trim=True)
                        for code in calibration.CODES])
    at_corner = np.array([log_gain(samples, setting, code, wiring)
                          for code in calibration.CODES])
    codes = np.array([calibration.search(lambda code: math.exp(at_trim[code, index]),
                                         setting.base, setting.search)[0]
                      for index in range(count)])
    every = np.arange(count)
    return Prediction(setting.name, float(np.std(at_trim[MID_CODE])), codes,
                      at_corner[codes, every], at_trim[codes, every])


def pick(samples, index):
    row = slice(index, index + 1)
    return Samples(samples.quad[row], samples.inputs[row], samples.base[row],
                   [segment[row] for segment in samples.segments])
