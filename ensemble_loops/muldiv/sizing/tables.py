# -----------------------------------------------------------------------------
# tables.py   Markdown tables of the sizing datasheet
# -----------------------------------------------------------------------------

def table(intro, header, rows):
    lines = [intro, "", "| " + " | ".join(header) + " |",
             "| " + " | ".join("---" for _ in header) + " |"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines) + "\n"


def number(value, digits=3):
    return f"{value:.{digits}g}"


def fixed(value, places=2):
    return f"{value:.{places}f}"


def verdict(figure):
    return "met" if figure.met else "**missed**"


def figure_rows(figures, places=2):
    return [(figure.corner, f"{fixed(figure.value, places)} {figure.unit}".strip(),
             f"{'at most' if figure.sense == 'max' else 'at least'} "
             f"{fixed(figure.limit, places)} {figure.unit}".strip(),
             f"{fixed(figure.margin, places)} {figure.unit}".strip(), verdict(figure),
             figure.where) for figure in figures]


FIGURE_HEADER = ("corner", "figure", "limit", "margin", "verdict", "where")
