# -----------------------------------------------------------------------------
# array_order.py   Symbols, strips and the centred order of the output array
# -----------------------------------------------------------------------------

from ..flow.params import ParameterError

INPUT = "P"
BASE  = "B"
DUMMY = "D"
SPLIT = "|"


def gate_net(symbol):
    if symbol in (INPUT, BASE):
        return "G"
    return "VDD" if symbol == DUMMY else f"GS{symbol}"


def drain_net(symbol):
    return "PI" if symbol == INPUT else "VDD" if symbol == DUMMY else "Q"


def strip_nets(part):
    """Net of every strip of one device of a row, or None where two drains meet.

    A device starts on VDD, or on the drain of its first unit when that unit
    has no partner on its left. Two units side by side share a drain strip.
    """
    starts = ["VDD"] if part[0] == DUMMY else [drain_net(part[0]), "VDD"]
    for first in starts:
        nets = [first]
        for symbol in part:
            left, drain = nets[-1], drain_net(symbol)
            if symbol == DUMMY:
                if left != "VDD":
                    break
                nets.append("VDD")
            elif left == "VDD":
                nets.append(drain)
            elif left == drain:
                nets.append("VDD")
            else:
                break
        else:
            if part[-1] != DUMMY or nets[-1] == "VDD":
                return nets
    return None


# -----------------------------------------------------------------------------
# Order from the counts
# -----------------------------------------------------------------------------

def arrange(inputs, base, bits, rows):
    """Rows of a split array with every leg and segment on its centre.

    Each unit has a twin turned through 180 degrees about the centre, so a
    leg of an even count lies on it exactly. The two legs of an odd count
    take the innermost slots of the middle row, on either side of the split.
    Input units come in drain pairs, since a pair shares its drain strip.
    Counts that do not fill the rows leave extra dummies at the row ends.
    """
    counts = {INPUT: inputs, BASE: base}
    counts.update({str(index): units for index, units in enumerate(bits)})
    total = sum(counts.values())
    odd = [symbol for symbol, units in counts.items() if units % 2]
    if rows < 1 or len(odd) not in (0, 2):
        raise ParameterError("trim_dac.order", "the counts leave no centre: two legs of an odd "
                             "count are needed, or none")
    half = -(-total // (2 * rows))
    if odd and half % 2 == 0:
        half += 1
    width = 2 * half
    grid = [[None] * width for _ in range(rows)]

    def twin(row, column):
        return rows - 1 - row, width - 1 - column

    def put(symbol, row, column):
        for r, c in ((row, column), twin(row, column)):
            if grid[r][c] is not None:
                raise ParameterError("trim_dac.order", "no room left for the segments")
            grid[r][c] = symbol

    # Extra dummies go two at a time to the left end of an upper row, and
    # their twins to the right end of a lower one, which keeps every row's
    # inner slots as they were. The rows of the odd legs take none.
    centre = (rows - 1) // 2
    outer = [0] * rows
    upper = [row for row in range(rows) if row < rows - 1 - row and not (odd and row == centre)]
    extra = (rows * width - total) // 2
    if extra and not upper:
        raise ParameterError("trim_dac.order", f"{total} units leave {2 * extra} slots of "
                             f"{rows} row{'s' if rows > 1 else ''} empty, and no row can take "
                             "extra dummies")
    for k in range(extra):
        row = upper[(k // 2) % len(upper)]
        put(DUMMY, row, outer[row])
        outer[row] += 1
    if max(outer) >= half - 1:
        raise ParameterError("trim_dac.order", "the rows hold more extra dummies than units")

    if odd:
        second, first = sorted(odd, key=lambda symbol: symbol == INPUT)
        grid[centre][half - 1] = second
        grid[rows - 1 - centre][half] = first
        counts[first] -= 1
        counts[second] -= 1

    # segments in their own columns of the left half, twins on the right
    segments = [str(index) for index in reversed(range(len(bits))) if counts[str(index)]]
    spare = list(range(max(outer), half - 1))
    needed = {symbol: -(-counts[symbol] // (2 * rows)) for symbol in segments}
    if sum(needed.values()) > len(spare):
        raise ParameterError("trim_dac.order", "the segments need more columns than a half holds")
    step = len(spare) / max(sum(needed.values()), 1)
    slot = 0
    for symbol in segments:
        pairs = counts[symbol] // 2
        for _ in range(needed[symbol]):
            column = spare[int((slot + 0.5) * step)]
            slot += 1
            take = min(pairs, rows)
            for k in range(take):
                put(symbol, int((k + 0.5) * rows / take), column)
            pairs -= take
        counts[symbol] = 0

    # input units on whole drain pairs and their twins, as a checkerboard
    pairs = [(row, column) for row in range(rows)
             for column in range(outer[row], half - 1, 2)]
    free = [(row, column) for row, column in pairs
            if all(grid[r][c] is None for r, c in ((row, column), (row, column + 1),
                                                    twin(row, column), twin(row, column + 1)))]
    singles = [row for row in range(rows) if row != centre and (half - outer[row]) % 2
               and grid[row][half - 1] is None]
    wanted = counts[INPUT]
    for count in sorted(range(len(singles) + 1), key=lambda n: abs(n - len(singles) // 2)):
        if (wanted - 2 * count) % 4 == 0 and 0 <= (wanted - 2 * count) // 4 <= len(free):
            break
    else:
        raise ParameterError("trim_dac.order", f"{counts[INPUT]} input units do not fit the "
                             "drain pairs left")
    groups = (wanted - 2 * count) // 4
    for k in range(groups):
        row, column = free[int((k + 0.5) * len(free) / groups)]
        put(INPUT, row, column)
        put(INPUT, row, column + 1)
    for k in range(count):
        put(INPUT, singles[int((k + 0.5) * len(singles) / count)], half - 1)

    # the base leg fills the rest
    text = []
    for row in grid:
        symbols = [BASE if symbol is None else symbol for symbol in row]
        text.append(DUMMY + "".join(symbols[:half]) + SPLIT + "".join(symbols[half:]) + DUMMY)
    return text


# -----------------------------------------------------------------------------
# Checks of an order
# -----------------------------------------------------------------------------

def parse(order, symbols, most):
    """Rows without the split, and the unit count of each device of a row."""
    rows = [text.strip() for text in order]
    parts = None
    for index, row in enumerate(rows):
        unknown = sorted(set(row) - set(symbols) - {SPLIT})
        if not row.replace(SPLIT, "") or unknown:
            raise ParameterError("trim_dac.order", f"row {index + 1} is empty" if not
                                 row.replace(SPLIT, "") else f"row {index + 1} holds "
                                 f"'{unknown[0]}', which is not one of "
                                 f"{', '.join(list(symbols) + [SPLIT])}")
        lengths = [len(part) for part in row.split(SPLIT)]
        if parts is None:
            parts = lengths
        if lengths != parts:
            raise ParameterError("trim_dac.order", f"row {index + 1} has devices of "
                                 f"{lengths} units and row 1 of {parts}, so the order is "
                                 "ragged")
        if min(lengths) < 1 or max(lengths) > most:
            raise ParameterError("trim_dac.order", f"row {index + 1} has a device of "
                                 f"{max(lengths)} units, more than the {most} fingers of "
                                 "one generated device" if max(lengths) > most else
                                 f"row {index + 1} has an empty device")
        plain = row.replace(SPLIT, "")
        if plain[0] != DUMMY or plain[-1] != DUMMY:
            raise ParameterError("trim_dac.order", f"row {index + 1} needs a dummy at "
                                 "both ends")
        inner = plain.strip(DUMMY)
        if DUMMY in inner:
            raise ParameterError("trim_dac.order", f"row {index + 1} has a dummy in column "
                                 f"{plain.index(inner) + inner.index(DUMMY) + 1}, and dummies "
                                 "sit at row ends")
    for symbol, wanted in symbols.items():
        found = sum(row.count(symbol) for row in rows)
        if found != wanted:
            name = {INPUT: "input units", BASE: "base units", DUMMY: "dummies"}.get(
                symbol, f"units of bit {symbol}")
            raise ParameterError("trim_dac.order", f"the order holds {found} {name}, "
                                 f"and the set asks for {wanted}")
    return [row.replace(SPLIT, "") for row in rows], parts


def allowance(units, slots, centre):
    """Offset in each axis that an odd count cannot avoid (um)."""
    if units % 2 == 0:
        return (0.0, 0.0)
    return tuple(min(abs(s[axis + 1] - centre[axis]) for s in slots) / units for axis in (0, 1))


def check_centroids(slots, bits, has_input):
    """Every leg and segment on the array's centre, as near as its count allows."""
    slots = [s for s in slots if s[0] != DUMMY]

    def centroid(symbols):
        points = [(x, y) for symbol, x, y in slots if symbol in symbols]
        return tuple(sum(point[axis] for point in points) / len(points) for axis in (0, 1))

    centre = [(min(s[axis + 1] for s in slots) + max(s[axis + 1] for s in slots)) / 2
              for axis in (0, 1)]
    groups = [(INPUT, "the input leg")] if has_input else []
    groups += [(BASE, "the base leg")]
    groups += [(str(index), f"bit {index}") for index in range(len(bits))]
    for symbol, name in groups:
        units = sum(1 for s in slots if s[0] == symbol)
        found = centroid(symbol)
        allowed = allowance(units, slots, centre)
        for axis, label in ((0, "x"), (1, "y")):
            if abs(found[axis] - centre[axis]) > allowed[axis] + 1e-6:
                raise ParameterError(
                    "trim_dac.order", f"{name} lies {found[axis] - centre[axis]:.3f} um "
                    f"from the centre of the array in {label}, where "
                    f"{units} unit{'s' if units > 1 else ''} can come within "
                    f"{allowed[axis]:.3f} um")

    top = len(bits) - 1
    lower = "".join(str(index) for index in range(top))
    upper_at, lower_at = centroid(str(top)), centroid(lower)
    allowed = allowance(sum(bits[:top]), slots, centre)
    for axis, label in ((0, "x"), (1, "y")):
        if abs(upper_at[axis] - lower_at[axis]) > allowed[axis] + 1e-6:
            raise ParameterError(
                "trim_dac.order", f"bit {top} and the bits below it differ in centroid by "
                f"{upper_at[axis] - lower_at[axis]:.3f} um in {label}, so the step between "
                f"codes {(1 << top) - 1} and {1 << top} sees a gradient")
