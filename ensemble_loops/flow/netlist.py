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
