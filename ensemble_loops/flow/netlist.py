# -----------------------------------------------------------------------------
# netlist.py   SPICE subcircuit writer
# -----------------------------------------------------------------------------


def number(value):
    return f"{value:.6g}"


def mosfet(name, drain, gate, source, body, model, w, l, nf=1):
    return (f"X{name} {drain} {gate} {source} {body} {model} "
            f"L={number(l)} W={number(w)} nf={nf}")


def subckt(name, ports, lines, header=None):
    out = []
    if header:
        out += [f"* {line}" for line in header]
    out.append(f".subckt {name} {' '.join(ports)}")
    out += lines
    out.append(".ends")
    return "\n".join(out) + "\n"


def widths_by_terminals(text):
    """Total W on each set of drain, gate, source and body nets, drain and source unordered.

    Magic spells an unlabelled net in lower case, so names are compared without case.
    """
    totals = {}
    for line in text.upper().splitlines():
        if not line.startswith("X"):
            continue
        fields = line.split()
        sizes = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        if len(fields) < 7 or "W" not in sizes:
            raise ValueError(f"device line without four nets, a model and W: {line}")
        _, drain, gate, source, body = fields[:5]
        key = (frozenset((drain, source)), gate, body)
        totals[key] = round(totals.get(key, 0.0) + float(sizes["W"]), 3)
    return totals


# -----------------------------------------------------------------------------
# Shorted dummies of a hierarchical or flat netlist
# -----------------------------------------------------------------------------

KIT_PREFIX = "SKY130_FD_PR__"
ELEMENTS   = ("X", "C", "R")
DIRECTIVES = (".SUBCKT", ".ENDS", ".END")
MAX_DEPTH  = 16


def statements(text):
    """Upper-case lines with '+' continuations joined, comments and '$' remarks dropped."""
    joined = []
    for line in text.upper().splitlines():
        line = line.split(" $")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ValueError(f"continuation without a line before it: {line}")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def subcircuits(text):
    """Ports and element lines of every .subckt, by upper-case name."""
    found, current = {}, None
    for line in statements(text):
        fields = line.split()
        if fields[0] not in DIRECTIVES and not fields[0].startswith(ELEMENTS):
            raise ValueError(f"line of no known element or directive: {line}")
        if fields[0] == ".SUBCKT":
            if current is not None or len(fields) < 2:
                raise ValueError(f".subckt inside another or without a name: {line}")
            current = fields[1]
            found[current] = ([field for field in fields[2:] if "=" not in field], [])
        elif fields[0] == ".ENDS":
            if current is None:
                raise ValueError(f".ends without its .subckt: {line}")
            current = None
        elif fields[0] == ".END":
            break
        elif current is None:
            raise ValueError(f"element outside any subcircuit: {line}")
        else:
            found[current][1].append(fields)
    if current is not None:
        raise ValueError(f"subcircuit {current} has no .ends")
    return found


def flattened(text, top):
    """Kit device lines of one subcircuit with every instance below it expanded.

    A net inside an instance takes the instance name as a prefix (x1/n becomes
    x1_n), as in the sign-off's flat extracted netlist.
    """
    found = subcircuits(text)
    if top.upper() not in found:
        raise ValueError(f"no subcircuit {top}")

    def expand(name, nets, prefix, depth):
        if depth > MAX_DEPTH:
            raise ValueError(f"subcircuit {name} is nested more than {MAX_DEPTH} deep")
        ports, lines = found[name]
        if len(nets) != len(ports):
            raise ValueError(f"instance {prefix.rstrip('_')} of {name} has {len(nets)} nets "
                             f"for {len(ports)} ports")
        names = dict(zip(ports, nets))
        for fields in lines:
            if not fields[0].startswith("X"):
                continue
            words = [field for field in fields if "=" not in field]
            model, terminals = words[-1], [names.get(net, prefix + net) for net in words[1:-1]]
            if model in found:
                yield from expand(model, terminals, f"{prefix}{fields[0]}_", depth + 1)
            elif model.startswith(KIT_PREFIX) and len(words) >= 3:
                sizes = [field for field in fields if "=" in field]
                yield [prefix + fields[0], *terminals, model, *sizes]
            else:
                raise ValueError(f"line names no known subcircuit or kit device: "
                                 f"{' '.join(fields)}")

    return list(expand(top.upper(), found[top.upper()][0], "", 0))


def shorted_widths(text, top):
    """Total W of the MOS devices whose four terminals share one net, by net, model and L."""
    totals = {}
    for fields in flattened(text, top):
        words = [field for field in fields if "=" not in field]
        model = words[-1]
        if "FET" not in model:
            continue
        nets = words[1:-1]
        sizes = dict(field.split("=", 1) for field in fields if "=" in field)
        if len(nets) != 4 or "W" not in sizes or "L" not in sizes:
            raise ValueError(f"device line without four nets, W and L: {' '.join(fields)}")
        if len(set(nets)) != 1:
            continue
        key = (nets[0], model, round(float(sizes["L"]), 3))
        width = float(sizes["W"]) * float(sizes.get("M", 1))
        totals[key] = round(totals.get(key, 0.0) + width, 3)
    return totals
