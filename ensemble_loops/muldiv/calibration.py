# -----------------------------------------------------------------------------
# calibration.py   Trim code relation of the multiplier/divider
# -----------------------------------------------------------------------------

import math

from ..flow.spice_run import SizingError

BITS     = (1, 2, 4, 8, 16)     # segment units of TRIM[0] to TRIM[4]
MID_CODE = 16                   # code of the untrimmed gain
CODES    = range(32)
BASE     = 100                  # base leg units, as sized


def k(code, base=BASE):
    """Output scale of a code against code 16."""
    if code not in CODES:
        raise SizingError(f"code {code} lies outside 0 to 31")
    return (base + code) / (base + MID_CODE)


def code_for(gain, base=BASE):
    """Nearest code for ln k(code) = -ln G, clamped to 0 to 31; a tie takes the lower code."""
    if not (isinstance(gain, (int, float)) and gain > 0 and math.isfinite(gain)):
        raise SizingError(f"gain {gain!r} is not a positive number")
    return min(CODES, key=lambda code: (abs(math.log(k(code, base)) + math.log(gain)), code))


def bits(code):
    """TRIM[0] to TRIM[4] of a code."""
    if code not in CODES:
        raise SizingError(f"code {code} lies outside 0 to 31")
    return tuple(code >> index & 1 for index in range(len(BITS)))
