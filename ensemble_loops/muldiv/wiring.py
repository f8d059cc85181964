# -----------------------------------------------------------------------------
# wiring.py   Lumped wiring capacitance of the block's drawn cells
# -----------------------------------------------------------------------------

import argparse
import datetime
import re
import shutil
import sys
import tomllib
from pathlib import Path

from ..flow import kit
from ..flow.magic import MagicError, gds_has_shapes, run_batch

THRESHOLD = 1.0      # fF, pairs below are folded into a larger one
OTHER     = "other"  # every extracted net without a schematic name
FEMTO     = 1e-15

RULE      = "# " + "-" * 77


class WiringError(RuntimeError):
    pass


def drawn_cells():
    """The block's drawn cells, as the schematic writer lists their parameter sets."""
    # imported here because the schematic writer will import this module
    from .schematic import PARAM_SETS
    return list(PARAM_SETS)


# -----------------------------------------------------------------------------
# Netlists
# -----------------------------------------------------------------------------

SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
VALUE = re.compile(r"([0-9]*\.?[0-9]+(?:e[+-]?[0-9]+)?)([afpnu]?)", re.IGNORECASE)
DOT_LINES = (".subckt", ".ends", ".end", ".option")


def farads(text):
    match = VALUE.fullmatch(text)
    if not match:
        raise ValueError(f"'{text}' is not a capacitance")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def read_netlist(text, source):
    """Ports, header, devices and capacitors of a flat SPICE netlist.

    Devices are (model, nets); capacitors are (net_a, net_b, farads).
    """
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    ports, header, devices, capacitors = [], [], [], []
    for number, line in lines:
        fields = line.split("$")[0].split()
        if not fields:
            continue
        kind = fields[0].lower()
        try:
            if kind.startswith("*"):
                if not ports and not devices:
                    header.append(line.lstrip("* ").rstrip())
            elif kind == ".subckt":
                ports = fields[2:]
                if not ports:
                    raise ValueError("subcircuit without ports")
            elif kind in DOT_LINES:
                pass
            elif kind[0] in "xm":
                named = [index for index, field in enumerate(fields) if "=" in field]
                end = named[0] if named else len(fields)
                if end < 4:
                    raise ValueError("device without nets and a model")
                devices.append((fields[end - 1], tuple(fields[1:end - 1])))
            elif kind[0] == "c":
                if len(fields) != 4:
                    raise ValueError("capacitor without two nets and a value")
                capacitors.append((fields[1], fields[2], farads(fields[3])))
            else:
                raise ValueError("element not expected in a wiring netlist")
        except ValueError as error:
            raise WiringError(f"{source}, line {number}: {error}: {line.strip()}")
    return {"ports": ports, "header": header, "devices": devices, "capacitors": capacitors}


# -----------------------------------------------------------------------------
# Net names
# -----------------------------------------------------------------------------

def terminals(model, nets, label):
    """A device's nets under label, drain and source unordered on a MOS device."""
    named = [label(net) for net in nets]
    if "fet" in model and len(named) == 4:
        return (model, named[1], tuple(sorted((named[0], named[2]))), named[3])
    return (model, *named)


def signatures(devices, unknown, label):
    """What each unknown net connects to, itself written @ and other unknowns ?."""
    found = {net: set() for net in unknown}
    for model, nets in devices:
        for net in set(nets) & found.keys():
            found[net].add(terminals(model, nets, lambda other: "@" if other == net else label(other)))
    return {net: frozenset(items) for net, items in found.items()}


def name_nets(extracted, schematic, ports):
    """Schematic name of each extracted net, matched by the devices around it.

    Ports carry their labels. An internal net is named when what it connects
    to, in the names known so far, matches exactly one unnamed schematic net.
    """
    nets = {net for _, device in extracted for net in device}
    internal = {net for _, device in schematic for net in device} - set(ports)
    names = {net: net for net in nets if net in ports}

    while True:
        open_extracted = nets - names.keys()
        open_schematic = internal - set(names.values())
        ours = signatures(extracted, open_extracted, lambda net: names.get(net, "?"))
        theirs = signatures(schematic, open_schematic,
                            lambda net: net if net not in open_schematic else "?")
        by_signature = {}
        for net, signature in ours.items():
            by_signature.setdefault(signature, ([], []))[0].append(net)
        for net, signature in theirs.items():
            by_signature.setdefault(signature, ([], []))[1].append(net)
        found = {ext[0]: sch[0] for ext, sch in by_signature.values()
                 if len(ext) == 1 and len(sch) == 1}
        if not found:
            return names
        names.update(found)


# -----------------------------------------------------------------------------
# Pairs
# -----------------------------------------------------------------------------

def sum_pairs(capacitors, names):
    """fF of each pair of schematic nets, and fF on nets left unnamed."""
    pairs, other = {}, 0.0
    for net_a, net_b, value in capacitors:
        if value == 0:
            continue
        femto = value / FEMTO
        key = tuple(sorted((names.get(net_a, OTHER), names.get(net_b, OTHER))))
        if OTHER in key:
            other += femto
        if key[0] == key[1]:
            continue
        pairs[key] = pairs.get(key, 0.0) + femto
    return pairs, other


def net_totals(pairs):
    totals = {}
    for (net_a, net_b), value in sorted(pairs.items()):
        totals[net_a] = totals.get(net_a, 0.0) + value
        totals[net_b] = totals.get(net_b, 0.0) + value
    return totals


def fold(pairs, threshold=THRESHOLD):
    """Pairs with each one under threshold added to a larger one.

    A small pair goes to the largest pair of whichever of its two nets has
    the larger total, so that net keeps its total exactly and the sum of all
    pairs is unchanged. It stays as it is when that net has no pair at or
    above threshold. Only the unfolded values are read, so the result does
    not depend on the order of the pairs.
    """
    pairs, given = {}, pairs
    for key, value in given.items():
        pairs[tuple(sorted(key))] = pairs.get(tuple(sorted(key)), 0.0) + value
    totals = net_totals(pairs)
    large = {key: value for key, value in pairs.items() if value >= threshold}
    result = dict(large)
    for key, value in sorted(pairs.items()):
        if value >= threshold:
            continue
        keeper = max(key, key=lambda net: (totals[net], net))
        own = [other for other in large if keeper in other]
        target = max(own, key=lambda other: (large[other], other)) if own else key
        result[target] = result.get(target, 0.0) + value
    return result


# -----------------------------------------------------------------------------
# Extraction
# -----------------------------------------------------------------------------

SCRIPT = """\
if {{[tech name] ne "{tech}"}} {{
    puts stderr "wiring error: technology '[tech name]' loaded, {tech} expected"
    exit 3
}}
if {{[catch {{
    gds readonly true
    gds read {gds}
    if {{[lsearch -exact [cellname list allcells] {cell}] < 0}} {{
        error "no cell {cell} in {gds}"
    }}
    load {cell}
    select top cell
    flatten {flat}
    load {flat}
    select top cell
    extract do local
    extract no resistance
    extract all
    ext2spice hierarchy off
    ext2spice extresist off
    ext2spice cthresh 0
    ext2spice format ngspice
    ext2spice -o {spice}
}} message]}} {{
    puts stderr "wiring error: $message"
    exit 3
}}
quit -noprompt
"""


def extract(gds, cell, run_dir, magic="magic", timeout=600):
    """Magic's flat extraction of one cell, capacitance only; the SPICE path."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise WiringError(f"{cell}: GDS not found: {gds}")
    if not gds_has_shapes(gds):
        raise WiringError(f"{cell}: GDS cannot be read or holds no shapes: {gds}")
    if shutil.which(magic) is None:
        raise WiringError(f"{cell}: Magic not found: '{magic}' is not on PATH")

    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    spice = run_dir / f"{cell}.wiring.spice"
    spice.unlink(missing_ok=True)
    script = run_dir / f"{cell}.wiring.tcl"
    # Flattened first, so the coupling between a device cell and the wiring
    # above it is found as in a flat extraction.
    script.write_text(SCRIPT.format(tech=kit.pdk_name(), gds=gds, cell=cell,
                                    flat=f"{cell}_wiring_flat", spice=spice.name))

    try:
        done = run_batch(script, run_dir / f"{cell}.wiring.log", magic, timeout)
    except MagicError as error:
        raise WiringError(f"{cell}: {error}") from None
    if done.returncode != 0:
        reason = [line for line in done.stderr.splitlines() if "wiring error" in line]
        reason = "; ".join(reason) or done.stderr.strip()[-400:] or f"exit {done.returncode}"
        raise WiringError(f"{cell}: Magic extraction failed: {reason}")
    if not spice.is_file():
        raise WiringError(f"{cell}: Magic wrote no netlist: {spice}")
    return spice


def cell_wiring(cell, build, threshold=THRESHOLD, magic="magic"):
    """Folded pairs, exact totals, unnamed fF and the library netlist of one cell."""
    build = Path(build)
    library = build / "spice" / f"{cell}.spice"
    if not library.is_file():
        raise WiringError(f"{cell}: library netlist not found: {library}")
    schematic = read_netlist(library.read_text(), f"{cell}: {library}")
    if not schematic["ports"]:
        raise WiringError(f"{cell}: no .subckt line in {library}")

    spice = extract(build / "gds" / f"{cell}.gds", cell, build / "wiring" / cell, magic)
    extracted = read_netlist(spice.read_text(), f"{cell}: {spice}")
    if not any(value > 0 for _, _, value in extracted["capacitors"]):
        raise WiringError(f"{cell}: the extraction holds no capacitor: {spice}")

    names = name_nets(extracted["devices"], schematic["devices"], schematic["ports"])
    for net_a, net_b, _ in extracted["capacitors"]:
        for net in (net_a, net_b):
            if net in schematic["ports"]:
                names[net] = net
    missing = [port for port in schematic["ports"] if port not in names]
    if missing:
        raise WiringError(f"{cell}: port {', '.join(missing)} of {library} not found in the "
                          f"extraction (label missing, or a GDS older than the netlist)")

    pairs, other = sum_pairs(extracted["capacitors"], names)
    return {"pairs": fold(pairs, threshold), "totals": net_totals(pairs), "other": other,
            "ports": schematic["ports"], "header": schematic["header"]}


# -----------------------------------------------------------------------------
# Parameter file
# -----------------------------------------------------------------------------

def quoted(text):
    return '"' + text.replace("\\", "\\\\").replace('"', '\\"') + '"'


def wiring_text(results, command, date):
    lines = [RULE, "# wiring.toml   Lumped wiring capacitance of the drawn cells", RULE,
             f"# Generated by {command}",
             "# from Magic's flat extraction of each built GDS (capacitance only, no resistance).",
             "# Do not edit; rebuild the cells and run the command again.",
             f"# Values in fF. A pair under {THRESHOLD:g} fF is added to the largest pair of its",
             "# net with the larger total, which keeps that net's total and the sum of all pairs.",
             "# The totals are the extraction's own, before any pair was moved.",
             f"# Nets without a schematic name are summed as '{OTHER}'."]
    for cell, result in results.items():
        pairs = sorted(result["pairs"].items(), key=lambda item: (-item[1], item[0]))
        width = max((len(quoted(net)) for pair, _ in pairs for net in pair), default=0) + 1
        lines += ["", f"[{cell}]", f"gds   = {quoted(cell + '.gds')}",
                  "sizes = [" + f",\n{' ' * 9}".join(quoted(line) for line in result["header"]) + "]",
                  f"date  = {quoted(date)}",
                  "ports = [" + ", ".join(quoted(port) for port in result["ports"]) + "]",
                  f"other = {result['other']:.3f}", "pairs = ["]
        lines += [f"    [{quoted(a) + ',':<{width}} {quoted(b) + ',':<{width}} {value:9.3f}],"
                  for (a, b), value in pairs]
        lines += ["]", "", f"[{cell}.totals]"]
        totals = result["totals"]
        order = [net for net in result["ports"] if net in totals]
        order += sorted(set(totals) - set(order))
        pad = max((len(net) for net in order), default=0)
        lines += [f"{net:<{pad}} = {totals[net]:9.3f}" for net in order]
    return "\n".join(lines) + "\n"


def lumped(cell_name, path="params/wiring.toml"):
    """(net_a, net_b, farads) of each folded pair of one cell."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())[cell_name]
        pairs = [(str(a), str(b), float(value) * FEMTO) for a, b, value in table["pairs"]]
        totals = {str(net): float(value) for net, value in table["totals"].items()}
    except FileNotFoundError:
        raise WiringError(f"wiring file not found: {path}")
    except KeyError as error:
        raise WiringError(f"{path}: no {error} for cell {cell_name}")
    except (tomllib.TOMLDecodeError, TypeError, ValueError, AttributeError) as error:
        raise WiringError(f"{path}: cell {cell_name} cannot be read: {error}")

    # folding keeps the sum of all pairs
    listed = {}
    for net_a, net_b, value in pairs:
        if value <= 0 or net_a == net_b:
            raise WiringError(f"{path}: cell {cell_name} has a bad pair {net_a}, {net_b}")
        for net in (net_a, net_b):
            listed[net] = listed.get(net, 0.0) + value / FEMTO
    tolerance = 0.002 * (len(pairs) + 1)
    if any(net not in totals for net in listed) or \
            abs(sum(listed.values()) - sum(totals.values())) > 2 * tolerance:
        raise WiringError(f"{path}: the pairs of cell {cell_name} do not add up to its totals")
    return pairs


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ensemble_loops.muldiv.wiring",
                                     description="Write the lumped wiring of the block's drawn cells.")
    parser.add_argument("--out", required=True, help="wiring file to write")
    parser.add_argument("--build", default="build", help="build folder of the cells (default: build)")
    args = parser.parse_args(argv)
    command = " ".join(["python3 -m ensemble_loops.muldiv.wiring"] +
                       (sys.argv[1:] if argv is None else list(argv)))

    results = {}
    try:
        for cell in drawn_cells():
            results[cell] = cell_wiring(cell, args.build)
    except WiringError as error:
        print(error, file=sys.stderr)
        return 1

    Path(args.out).write_text(wiring_text(results, command, datetime.date.today().isoformat()))
    for cell, result in results.items():
        totals = result["totals"]
        ports = ", ".join(f"{port} {totals.get(port, 0.0):.1f}" for port in result["ports"])
        print(f"{cell}: {sum(totals.values()) / 2:.1f} fF in all, {result['other']:.1f} fF "
              f"on unnamed nets; ports (fF): {ports}")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
