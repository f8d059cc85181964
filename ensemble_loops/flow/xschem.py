# -----------------------------------------------------------------------------
# xschem.py   Batch netlisting with the kit's xschemrc
# -----------------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

from . import kit
from .spice_run import SizingError


def xschemrc():
    return kit.pdk_root() / kit.pdk_name() / "libs.tech" / "xschem" / "xschemrc"


def netlist(schematic, out, libraries=(), lvs=False, split=False):
    """Netlist one schematic into out/NAME.spice.

    lvs makes the top cell a subcircuit. split leaves the cells below the top
    out of the deck, as the testbenches need: signoff supplies the block.
    """
    executable = shutil.which("xschem")
    if executable is None:
        raise SizingError("xschem not found on PATH")
    schematic, out = Path(schematic), Path(out)
    home = out / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    tcl = "".join(f"append XSCHEM_LIBRARY_PATH :{Path(folder).resolve()}; "
                  for folder in libraries)
    if split:
        tcl += "set split_files 1"
    command = [executable, "-n", "-s", "-q", "-x", "--rcfile", str(xschemrc())]
    if lvs:
        command += ["--preinit", "set lvs_netlist 1"]
    command += ["--tcl", tcl, "-o", str(out.resolve()), str(schematic.resolve())]
    done = subprocess.run(command, capture_output=True, text=True, timeout=120,
                          env={**os.environ, "HOME": str(home)}, stdin=subprocess.DEVNULL)
    path = out / f"{schematic.stem}.spice"
    if done.returncode != 0 or not path.is_file() or path.stat().st_size == 0:
        raise SizingError(f"xschem failed on {schematic.name}: {done.stderr[-400:]}")
    if "IS MISSING" in path.read_text():
        raise SizingError(f"xschem found a symbol missing in {schematic.name}")
    return path
