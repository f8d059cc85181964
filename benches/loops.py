#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# loops.py   Phase margin of the block's follower loops
# -----------------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

DC_TOLERANCE = 0.01      # T at the lowest frequency against 1

# Columns of the sweeps. The input leg's gates are net g once the gate line
# is buffered and the diode node m before.
LOOP_A  = "v(xdut.a)"
LOOP_C  = "v(xdut.c)"
NODE_M  = "v(xdut.m)"
NODE_G  = "v(xdut.g)"
CASCODE = ("v(xdut.vk)", "v(xdut.d_o)")

ORDER = {"a": "loop A", "c": "loop C", "gate": "gate line"}

SWEEP = re.compile(r"^loops sweep (\d+) ([acg]) (\S+) (\S+) (\S+)\s*$", re.MULTILINE)


class LoopError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Sweep files
# -----------------------------------------------------------------------------

def read_sweep(path, dc_row=True):
    """The DC row and the frequency sweep of one wrdata file of the deck.

    A file of loop A or loop C holds a block at 0 Hz and then the sweep, each
    under its own header, and a file of the gate line's drive at g the sweep
    alone. Returns (dc, frequencies, sweep), dc None for the latter.
    """
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path}: missing")

    blocks = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "frequency":
            names = fields[1::2]
            if len(fields) % 2 == 0 or fields[1::2] != fields[2::2]:
                raise LoopError(f"{path}, line {number}: not a header of complex vectors")
            blocks.append((names, []))
            continue
        if not blocks:
            raise LoopError(f"{path}, line {number}: data before any header")
        names, rows = blocks[-1]
        if len(fields) != 1 + 2 * len(names):
            raise LoopError(f"{path}, line {number}: {len(fields)} fields, "
                            f"expected {1 + 2 * len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise LoopError(f"{path}, line {number}: not a number in '{line.strip()}'")
        if not all(math.isfinite(value) for value in values):
            raise LoopError(f"{path}, line {number}: not a finite number")
        rows.append(values)

    expected = "the DC row and the sweep" if dc_row else "the sweep alone"
    if len(blocks) != (2 if dc_row else 1):
        raise LoopError(f"{path}: {len(blocks)} blocks, expected {expected}")
    names, rows = blocks[-1]
    if dc_row:
        dc_names, dc_rows = blocks[0]
        if dc_names != names:
            raise LoopError(f"{path}: the sweep's vectors differ from the DC row's")
        if len(dc_rows) != 1 or dc_rows[0][0] != 0.0:
            raise LoopError(f"{path}: the first block is not one row at 0 Hz")
    if len(rows) < 2:
        raise LoopError(f"{path}: the sweep holds {len(rows)} rows")

    table = np.array(rows)
    frequencies = table[:, 0]
    if frequencies[0] <= 0 or np.any(np.diff(frequencies) <= 0):
        raise LoopError(f"{path}: frequencies do not rise from above 0 Hz")
    dc = None
    if dc_row:
        dc = {name: complex(dc_rows[0][1 + 2 * index], dc_rows[0][2 + 2 * index])
              for index, name in enumerate(names)}
    sweep = {name: table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index]
             for index, name in enumerate(names)}
    return dc, frequencies, sweep


def column(found, name, path):
    if name not in found:
        raise LoopError(f"{path}: no vector {name}")
    return found[name]


# -----------------------------------------------------------------------------
# Closed loop and loop gain
# -----------------------------------------------------------------------------

def normalised(response, at_dc, what):
    """Closed loop T over frequency, from a response and its value at DC."""
    if at_dc == 0 or not np.isfinite(at_dc):
        raise LoopError(f"{what}: no response at DC")
    closed = response / at_dc
    if not np.all(np.isfinite(closed)):
        raise LoopError(f"{what}: T is not finite")
    if not abs(closed[0] - 1) <= DC_TOLERANCE:
        raise LoopError(f"{what}: T at the lowest frequency lies {abs(closed[0] - 1):.3g} "
                        f"from 1, more than {DC_TOLERANCE:g}")
    return closed


def follower_loop(path, node):
    """T of a follower loop: its loop device's drain current is g_m times the node."""
    dc, frequencies, sweep = read_sweep(path)
    closed = normalised(column(sweep, node, path), column(dc, node, path), f"{path}, {node}")
    return frequencies, closed


def gate_loop(line_path, drive_path):
    """T of the gate line's loop, from its drive at m and its drive at g.

    The I_A pin drives m alone, so v(g) / v(m) in its sweep is the buffer
    with its load. The bench's current source on g drives g alone, so
    v(m) / v(g) in its sweep is the way back through the array. L is minus
    their product and T is L / (1 + L). Unlike a break, neither sweep takes a
    load off m or g. Without a net g the loop is the diode's.
    """
    dc, frequencies, sweep = read_sweep(line_path)
    if NODE_G not in sweep:
        return diode_loop(line_path, dc, frequencies, sweep)
    _, driven, drive = read_sweep(drive_path, dc_row=False)
    if not np.array_equal(driven, frequencies):
        raise LoopError(f"{drive_path}: frequencies differ from those of {line_path}")

    m_line, g_line = column(sweep, NODE_M, line_path), column(sweep, NODE_G, line_path)
    m_drive, g_drive = column(drive, NODE_M, drive_path), column(drive, NODE_G, drive_path)
    if np.any(m_line == 0):
        raise LoopError(f"{line_path}: the I_A pin does not move m")
    if np.any(g_drive == 0):
        raise LoopError(f"{drive_path}: the drive at g does not move g")
    gain = -(g_line / m_line) * (m_drive / g_drive)
    with np.errstate(divide="ignore", invalid="ignore"):
        closed = gain / (1 + gain)
    if not np.all(np.isfinite(closed)):
        raise LoopError(f"{drive_path}, gate line: T is not finite")
    if not abs(closed[0] - 1) <= DC_TOLERANCE:
        raise LoopError(f"{drive_path}, gate line: T at the lowest frequency lies "
                        f"{abs(closed[0] - 1):.3g} from 1, more than {DC_TOLERANCE:g}")
    return frequencies, closed


def diode_loop(path, dc, frequencies, sweep):
    """T of the diode's loop: input leg current over the current that NK draws.

    The input leg carries g_m of its units times the diode node m, and NK
    carries its own g_m times v(vk) - v(d_o). Both g_m are constant, so their
    ratio, taken against its DC value, is the closed loop.
    """
    node, node_dc = column(sweep, NODE_M, path), column(dc, NODE_M, path)
    drawn = column(sweep, CASCODE[0], path) - column(sweep, CASCODE[1], path)
    drawn_dc = column(dc, CASCODE[0], path) - column(dc, CASCODE[1], path)
    if drawn_dc == 0 or np.any(drawn == 0):
        raise LoopError(f"{path}: no current in NK")
    closed = normalised(node / drawn, node_dc / drawn_dc, f"{path}, {NODE_M}")
    return frequencies, closed


def margin(frequencies, closed, what="loop"):
    """Phase margin in degrees, and the frequency where |L| = 1, with L = T / (1 - T).

    Each fall of |L| through 1 is found between two points, log |L| and the
    phase taken linear in log f there. The least margin of those falls counts.
    """
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = closed / (1 - closed)
    size = np.abs(gain)
    falls = [index for index in range(len(size) - 1)
             if np.isfinite(size[index]) and size[index] >= 1 > size[index + 1]]
    if not falls:
        raise LoopError(f"{what}: |L| never falls through 1 between "
                        f"{frequencies[0]:.3g} Hz and {frequencies[-1]:.3g} Hz")

    found = []
    for index in falls:
        low = math.log(size[index])
        high = math.log(size[index + 1]) if size[index + 1] > 0 else -math.inf
        fraction = low / (low - high)
        span = np.log(frequencies[index + 1] / frequencies[index])
        crossing = frequencies[index] * math.exp(fraction * span)
        turn = np.angle(gain[index + 1] / gain[index])
        phase = np.angle(gain[index]) + fraction * turn
        degrees = (180 + math.degrees(phase) + 180) % 360 - 180
        found.append((degrees, crossing))
    return min(found)


# -----------------------------------------------------------------------------
# Run folder
# -----------------------------------------------------------------------------

def sweeps(folder):
    """Sweeps that the deck announced in its log, as (index, loop, (I_A, I_B, I_C))."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise LoopError(f"{log}: missing")
    found = [(int(index), loop, (a, b, c))
             for index, loop, a, b, c in SWEEP.findall(log.read_text())]
    if not found:
        raise LoopError(f"{log}: the deck announced no sweep")
    if [index for index, _, _ in found] != list(range(1, len(found) + 1)):
        raise LoopError(f"{log}: sweeps are not numbered 1 to {len(found)}")
    return found


def margins(folder):
    """Least margin of each loop over the sweeps: {loop: (degrees, hertz, currents)}.

    A sweep from the I_A pin gives loop A, and the gate line with the sweep
    of the drive at g that follows it at the same currents. A sweep from the
    I_C pin gives loop C.
    """
    folder = Path(folder)
    least = {}
    line_sweeps = {}
    for index, loop, currents in sweeps(folder):
        path = folder / f"loops_{index}.dat"
        if loop == "a":
            line_sweeps[currents] = path
            measured = {"a":    margin(*follower_loop(path, LOOP_A), f"{path}, loop A")}
        elif loop == "c":
            measured = {"c":    margin(*follower_loop(path, LOOP_C), f"{path}, loop C")}
        elif currents in line_sweeps:
            measured = {"gate": margin(*gate_loop(line_sweeps[currents], path),
                                       f"{path}, gate line")}
        else:
            raise LoopError(f"{path}: no sweep from the I_A pin at {', '.join(currents)} "
                            "before it")
        for name, (degrees, crossing) in measured.items():
            if name not in least or degrees < least[name][0]:
                least[name] = (degrees, crossing, currents)
    for name in ORDER:
        if name not in least:
            raise LoopError(f"{folder}: no sweep of {ORDER[name]}")
    return least


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("loops: no run folder (SIGNOFF_DIR unset)", file=sys.stderr)
        return 2
    try:
        least = margins(folder)
    except LoopError as error:
        print(f"loops: {error}", file=sys.stderr)
        return 1

    for loop in ORDER:
        degrees, crossing, currents = least[loop]
        print(f"* {ORDER[loop]}: least {degrees:.2f} degrees at {crossing / 1e6:.3g} MHz "
              f"with I_A, I_B, I_C at {', '.join(currents)}")
    for loop in ORDER:
        print(f"margin_{loop}_deg = {least[loop][0]:.2f}")
    print(f"margin_deg = {min(degrees for degrees, _, _ in least.values()):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
