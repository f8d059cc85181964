# -----------------------------------------------------------------------------
# test_package.py   Folders of the library and what imports what
# -----------------------------------------------------------------------------

import ast
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
PACKAGE = ROOT / "ensemble_loops"

MAX_LINES = 400

# a folder of the package may import only the folders listed for it
ALLOWED = {
    "flow":       {"flow"},
    "primitives": {"flow", "primitives"},
    "muldiv":     {"flow", "primitives", "muldiv"},
}

# modules of the block that must stay clear of the sizing datasheet
CLEAR_OF_REPORT = ("muldiv.agreement", "muldiv.schematic", "muldiv.model", "muldiv.design",
                   "muldiv.operating_point", "muldiv.calibration")
REPORT = ("muldiv.sizing.report", "muldiv.sizing.budgets", "muldiv.sizing.__main__")


def module_name(path, package=PACKAGE):
    parts = list(path.relative_to(package).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(parts)


def imports(source, name, is_package=False):
    """Modules of the package that a source imports, as dotted names below the package."""
    tree = ast.parse(source)
    here = name.split(".") if is_package else name.split(".")[:-1]
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom):
            if node.level:
                base = here[:len(here) - node.level + 1]
                target = base + (node.module.split(".") if node.module else [])
            elif node.module and node.module.split(".")[0] == "ensemble_loops":
                target = node.module.split(".")[1:]
            else:
                continue
            for alias in node.names:
                found.add(".".join(target + [alias.name]))
                found.add(".".join(target))
        elif isinstance(node, ast.Import):
            for alias in node.names:
                if alias.name.split(".")[0] == "ensemble_loops":
                    found.add(".".join(alias.name.split(".")[1:]))
    return {item for item in found if item}


def violations(source, name, is_package=False):
    folder = name.split(".")[0]
    allowed = ALLOWED.get(folder, set(ALLOWED))
    wrong = []
    for target in sorted(imports(source, name, is_package)):
        top = target.split(".")[0]
        if top in ALLOWED and top not in allowed:
            wrong.append(f"{name} imports {target}")
        if name in CLEAR_OF_REPORT and target in REPORT:
            wrong.append(f"{name} imports {target}")
    return wrong


def too_long(text):
    return len(text.splitlines()) > MAX_LINES


def modules():
    found = sorted(PACKAGE.rglob("*.py"))
    assert found, f"no module under {PACKAGE}"
    return found


# -----------------------------------------------------------------------------
# The library as it stands
# -----------------------------------------------------------------------------

def test_folders_hold_their_roles():
    names = {module_name(path) for path in modules()}
    for expected in ("flow.kit", "flow.curves", "primitives.translinear_quad",
                     "primitives.guard_ring", "muldiv.design", "muldiv.model",
                     "muldiv.sizing.report"):
        assert expected in names
    assert {name.split(".")[0] for name in names if "." in name} == set(ALLOWED)


def test_no_import_runs_back_up():
    wrong = []
    for path in modules():
        wrong += violations(path.read_text(), module_name(path), path.name == "__init__.py")
    assert not wrong, "\n".join(wrong)


def test_no_module_past_the_line_limit():
    long = [str(path.relative_to(ROOT)) for path in modules() if too_long(path.read_text())]
    assert not long, f"modules over {MAX_LINES} lines: {', '.join(long)}"


# -----------------------------------------------------------------------------
# The rule itself
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("source, name", [
    ("from ..muldiv import design\n", "flow.curves"),
    ("from ..primitives.guard_ring import GuardRing\n", "flow.layout"),
    ("from ensemble_loops.muldiv.sizing import report\n", "primitives.guard_ring"),
    ("from .sizing.report import report_text\n", "muldiv.agreement"),
    ("from .sizing import budgets\n", "muldiv.schematic"),
])
def test_upward_import_is_caught(source, name):
    assert violations(source, name)


@pytest.mark.parametrize("source, name", [
    ("from . import kit\nfrom .spice_run import SizingError\n", "flow.curves"),
    ("from ..flow import kit\nfrom .guard_ring import GuardRing\n", "primitives.translinear_quad"),
    ("from .sizing.corners import sized\nfrom . import model\n", "muldiv.agreement"),
    ("from .report import report_text\n", "muldiv.sizing.__main__"),
])
def test_downward_import_passes(source, name):
    assert not violations(source, name)


def test_line_limit_just_past():
    assert not too_long("x = 1\n" * MAX_LINES)
    assert too_long("x = 1\n" * (MAX_LINES + 1))


def test_package_relative_import_resolves():
    assert "muldiv.design" in imports("from . import design\n", "muldiv", is_package=True)
    assert "muldiv.sizing.figure" in imports("from .figure import worst\n", "muldiv.sizing.area")
    assert "flow.kit" in imports("from ...flow import kit\n", "muldiv.sizing.area")


def test_garbled_module_fails():
    with pytest.raises(SyntaxError):
        imports("from .. import (design\n", "muldiv.model")
