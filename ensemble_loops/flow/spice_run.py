# -----------------------------------------------------------------------------
# spice_run.py   Batch ngspice runs and their data files
# -----------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np


class SizingError(RuntimeError):
    pass


# A safety net only. Expiry raises, and no figure is returned.
TIMEOUT = 120         # s

ERROR_LINE = re.compile(r"\s*error\b", re.IGNORECASE)

# -----------------------------------------------------------------------------
# Run and read
# -----------------------------------------------------------------------------

def run_ngspice(deck, run_dir, output, ngspice="ngspice", timeout=TIMEOUT):
    """Run one deck in batch mode in run_dir and return the path of its output file."""
    executable = shutil.which(ngspice)
    if executable is None:
        raise SizingError(f"ngspice not found: '{ngspice}' is not on PATH")

    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    result = run_dir / output
    if result.exists():
        result.unlink()
    deck_path = run_dir / "deck.spice"
    deck_path.write_text(deck)

    try:
        done = subprocess.run([executable, "-b", deck_path.name], cwd=run_dir,
                              capture_output=True, text=True, timeout=timeout,
                              stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise SizingError(f"ngspice timed out after {timeout} s on {deck_path}")
    (run_dir / "ngspice.log").write_text(done.stdout + done.stderr)

    # ngspice can report a bad line and still exit with 0
    errors = [line.strip() for line in (done.stdout + done.stderr).splitlines()
              if ERROR_LINE.match(line)]
    if done.returncode != 0 or errors:
        reason = "; ".join(errors[:4]) or done.stderr.strip()[-400:] or f"exit {done.returncode}"
        raise SizingError(f"ngspice failed on {deck_path}: {reason}")

    if not result.exists():
        raise SizingError(f"ngspice wrote no output file {result}")
    return result


def read_table(path, names, rows):
    """Read a wrdata file with a header of vector names into a rows x columns array."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"sweep file missing: {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise SizingError(f"sweep file empty: {path}")

    header = [name.lower() for name in lines[0]]
    if header != [name.lower() for name in names]:
        raise SizingError(f"{path}: header {' '.join(lines[0])} does not match "
                          f"{' '.join(names)}")

    table = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise SizingError(f"{path}, line {number}: {len(fields)} columns, "
                              f"expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SizingError(f"{path}, line {number}: not a number in '{' '.join(fields)}'")
        if not all(math.isfinite(value) for value in values):
            raise SizingError(f"{path}, line {number}: NaN or infinite value")
        table.append(values)

    if len(table) != rows:
        raise SizingError(f"{path}: {len(table)} points, expected {rows}")
    return np.array(table)
