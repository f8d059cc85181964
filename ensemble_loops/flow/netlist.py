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
