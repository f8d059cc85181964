# -----------------------------------------------------------------------------
# calibration.py   Trim code search of the multiplier/divider
# -----------------------------------------------------------------------------

import math
from dataclasses import dataclass

from ..flow.spice_run import SizingError

BITS     = (1, 2, 4, 8, 16)     # segment units of TRIM[0] to TRIM[4]
MID_CODE = 16                   # code of the untrimmed gain
CODES    = range(32)
BASE     = 120                  # base leg units, as sized
PASSES   = 1                    # relation applied after the code-16 measurement
WEIGHT   = 1.05                 # the trim aims at ln k = -WEIGHT ln G


@dataclass(frozen=True)
class Search:
    """How the trim searches for its code at 27 C.

    The mismatch of ln G grows as 1 / (n U_T) on cooling while k(code) is a
    ratio of unit counts, so a weight above 1 aims past unity and splits what
    returns at -40 C against what falls away at 85 C.
    """
    passes: int = PASSES
    weight: float = WEIGHT
    neighbour: bool = True      # last, measure the kept code's neighbour toward the aim

    def __post_init__(self):
        if not (type(self.passes) is int and self.passes >= 1):
            raise SizingError(f"pass count {self.passes!r} must be a whole number of at least 1")
        if not (isinstance(self.weight, (int, float)) and not isinstance(self.weight, bool)
                and 0.5 <= self.weight <= 2 and math.isfinite(self.weight)):
            raise SizingError(f"search weight {self.weight!r} lies outside 0.5 to 2")
        if not isinstance(self.neighbour, bool):
            raise SizingError(f"neighbour step {self.neighbour!r} is not true or false")

    @property
    def steps(self):
        """Gains measured after code 16."""
        return self.passes + self.neighbour


SEARCH = Search()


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


def aim(gain, weight=WEIGHT):
    """ln of the gain at 27 C that the trim aims at, from the gain at code 16."""
    return -(weight - 1) * math.log(checked_gain(gain))


def next_code(code, gain, base=BASE, target=0.0):
    """Nearest code for ln k(next) = ln k(code) - ln G + target, clamped.

    A tie takes the lower code.
    """
    goal = math.log(k(code, base)) - math.log(checked_gain(gain)) + target
    return min(CODES, key=lambda candidate: (abs(math.log(k(candidate, base)) - goal),
                                             candidate))


def code_for(gain, base=BASE, weight=WEIGHT):
    """Nearest code for ln k(code) = -weight ln G, the first pass from code 16."""
    return next_code(MID_CODE, gain, base, aim(gain, weight))


def search(measure, base=BASE, how=SEARCH):
    """Code kept by the trim, and every (code, gain) that the search measured.

    measure(code) returns the unit-point gain at 27 C with that code. The
    search starts at code 16 and applies the relation how.passes times,
    measuring the gain at each code it moves to. With how.neighbour it then
    measures the neighbour of the best code so far on the side of the aim, so
    segments that open a gap wider than a step are settled by measurement. The
    measured code nearest the aim in log is kept; the first one measured wins
    a tie.
    """
    if not isinstance(how, Search):
        raise SizingError(f"search {how!r} is not a Search")
    code = MID_CODE
    gain = checked_gain(measure(code))
    target = aim(gain, how.weight)
    steps = [(code, gain)]

    def miss(step):
        return abs(math.log(step[1]) - target)

    for _ in range(how.passes):
        code = next_code(code, gain, base, target)
        gain = checked_gain(measure(code))
        steps.append((code, gain))
    if how.neighbour:
        best, best_gain = min(steps, key=miss)
        code = max(best - 1, CODES[0]) if math.log(best_gain) > target else min(best + 1, CODES[-1])
        steps.append((code, checked_gain(measure(code))))
    return min(steps, key=miss)[0], steps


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
