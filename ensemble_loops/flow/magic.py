# -----------------------------------------------------------------------------
# magic.py   Device GDS from Magic's sky130 generators
# -----------------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

from . import kit


class MagicError(RuntimeError):
    pass


# Every key is written, so a device never depends on the generator's defaults
# beyond those listed here.
GENERATOR_KEYS = ("w", "l", "nf", "m", "guard", "topc", "botc", "full_metal",
                  "viasrc", "viadrn", "viagate", "diffcov", "polycov", "nx", "snake")

SCRIPT = """\
if {{[tech name] ne "{tech}"}} {{
    puts stderr "generator error: technology '[tech name]' loaded, {tech} expected"
    exit 3
}}
if {{[catch {{
    set params [dict merge [sky130::{device}_defaults] {{{params}}}]
    load {cell} -silent
    box 0 0 0 0
    magic::gencell sky130::{device} {cell}_0 {{*}}$params
    select top cell
    gds write {gds}
}} message]}} {{
    puts stderr "generator error: $message"
    exit 3
}}
quit -noprompt
"""


def tcl_script(device, cell, params, gds):
    unknown = sorted(set(params) - set(GENERATOR_KEYS))
    if unknown:
        raise MagicError(f"generator key not known: {', '.join(unknown)}")
    text = " ".join(f"{key} {params[key]}" for key in GENERATOR_KEYS if key in params)
    return SCRIPT.format(tech=kit.pdk_name(), device=device, cell=cell, params=text, gds=gds)


def run_batch(script, log, magic="magic", timeout=300):
    """Run a Tcl script through Magic in batch mode in its own folder; the finished process."""
    executable = shutil.which(magic)
    if executable is None:
        raise MagicError(f"Magic not found: '{magic}' is not on PATH")
    startup = kit.magicrc()
    if not startup.is_file():
        raise MagicError(f"Magic start-up file not found: {startup}")

    # sky130A.magicrc falls back to a folder under HOME without PDK_ROOT
    environment = dict(os.environ, PDK_ROOT=str(kit.pdk_root()), PDK=kit.pdk_name())
    command = [executable, "-dnull", "-noconsole", "-rcfile", str(startup), script.name]
    try:
        done = subprocess.run(command, cwd=script.parent, capture_output=True, text=True,
                              timeout=timeout, env=environment)
    except subprocess.TimeoutExpired:
        raise MagicError(f"Magic timed out after {timeout} s on {script}")
    log.write_text(done.stdout + done.stderr)
    return done


def draw_device(device, cell, params, run_dir, magic="magic", timeout=300):
    """Run Magic in batch mode in run_dir and return the device GDS path."""
    if shutil.which(magic) is None:
        raise MagicError(f"Magic not found: '{magic}' is not on PATH")
    if not kit.magicrc().is_file():
        raise MagicError(f"Magic start-up file not found: {kit.magicrc()}")

    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    gds = run_dir / f"{cell}.gds"
    if gds.exists():
        gds.unlink()
    script = run_dir / f"{cell}.tcl"
    script.write_text(tcl_script(device, cell, params, gds.name))
    done = run_batch(script, run_dir / f"{cell}.magic.log", magic, timeout)

    # the generator clamps a bad size with a message and goes on
    complaints = [line for line in done.stderr.splitlines()
                  if "generator error" in line or "must be" in line]
    if done.returncode != 0 or complaints:
        reason = "; ".join(complaints) or done.stderr.strip()[-400:] or f"exit {done.returncode}"
        raise MagicError(f"Magic generator failed for {device} ({cell}): {reason}")

    if not gds.exists() or gds.stat().st_size == 0:
        raise MagicError(f"Magic wrote an empty GDS for {device}: {gds}")
    if not gds_has_shapes(gds):
        raise MagicError(f"Magic wrote a GDS without shapes for {device}: {gds}")
    return gds


def gds_has_shapes(gds):
    import klayout.db as db
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError:
        return False
    top = layout.top_cells()
    if len(top) != 1:
        return False
    return not top[0].bbox().empty()
