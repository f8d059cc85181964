# -----------------------------------------------------------------------------
# calibration.py   Trim code search of the multiplier/divider
# -----------------------------------------------------------------------------

import math

from ..flow.spice_run import SizingError

BITS     = (1, 2, 4, 8, 16)     # segment units of TRIM[0] to TRIM[4]
MID_CODE = 16                   # code of the untrimmed gain
CODES    = range(32)
BASE     = 120                  # base leg units, as sized
PASSES   = 2                    # relation applied after the code-16 measurement


def k(code, base=BASE):
    """Output scale of a code against code 16."""
    if code not in CODES:
        raise SizingError(f"code {code} lies outside 0 to 31")
    return (base + code) / (base + MID_CODE)


def checked_gain(gain):
    if not (isinstance(gain, (int, float)) and not isinstance(gain, bool) and gain > 0
            and math.isfinite(gain)):
        raise SizingError(f"gain {gain!r} is not a positive number")
    return gain


def next_code(code, gain, base=BASE):
    """Nearest code for ln k(next) = ln k(code) - ln G, clamped; a tie takes the lower code."""
    target = math.log(k(code, base)) - math.log(checked_gain(gain))
    return min(CODES, key=lambda candidate: (abs(math.log(k(candidate, base)) - target),
                                             candidate))


def code_for(gain, base=BASE):
    """Nearest code for ln k(code) = -ln G, the first pass from code 16."""
    return next_code(MID_CODE, gain, base)


def search(measure, base=BASE, passes=PASSES):
    """Code kept by the trim, and every (code, gain) that the search measured.

    measure(code) returns the unit-point gain at 27 C with that code. The
    search starts at code 16, applies the relation passes times, measuring
    the gain at each code it moves to, and keeps the measured code whose gain
    lies nearest 1 in log; the first one measured wins a tie.
    """
    if not (isinstance(passes, int) and passes >= 1):
        raise SizingError(f"pass count {passes!r} must be a whole number of at least 1")
    code = MID_CODE
    gain = checked_gain(measure(code))
    steps = [(code, gain)]
    for _ in range(passes):
        code = next_code(code, gain, base)
        gain = checked_gain(measure(code))
        steps.append((code, gain))
    kept = min(steps, key=lambda step: abs(math.log(step[1])))
    return kept[0], steps


def step_error(gains, base=BASE):
    """Worst |ln(G(code) / G(16)) - ln k(code)| over every code, in %, and its code.

    gains maps each code 0 to 31 to its unit-point gain at 27 C. The first
    code wins a tie, as in the calibration bench's sweep.
    """
    if not (isinstance(gains, dict) and set(gains) == set(CODES)
            and all(type(code) is int for code in gains)):
        raise SizingError("the trim step needs the gain of every code 0 to 31, and no other")
    middle = checked_gain(gains[MID_CODE])
    worst = (0.0, CODES[0])
    for code in CODES:
        miss = abs(math.log(checked_gain(gains[code]) / middle) - math.log(k(code, base))) * 100
        if miss > worst[0]:
            worst = (miss, code)
    return worst


def bits(code):
    """TRIM[0] to TRIM[4] of a code."""
    if code not in CODES:
        raise SizingError(f"code {code} lies outside 0 to 31")
    return tuple(code >> index & 1 for index in range(len(BITS)))
