# -----------------------------------------------------------------------------
# params.py   TOML parameter sets and their checks
# -----------------------------------------------------------------------------

import tomllib
from fractions import Fraction
from pathlib import Path


class ParameterError(ValueError):
    def __init__(self, key, message):
        super().__init__(f"{key}: {message}")
        self.key = key
        self.message = message


REQUIRED = object()


class Field:
    """One key: its type and limits. For a list, low and high bound the item count."""

    def __init__(self, kind, low=None, high=None, choices=None, grid=None, item=None, about="",
                 default=REQUIRED):
        self.kind = kind
        self.default = default
        self.low = low
        self.high = high
        self.choices = choices
        self.grid = grid
        self.item = item
        self.about = about

    def check(self, key, value):
        if self.kind is list:
            return self.check_list(key, value)
        # TOML booleans are ints in Python, and neither belongs in a size
        if isinstance(value, bool) or not isinstance(value, self.kind):
            if not (self.kind is float and isinstance(value, int) and not isinstance(value, bool)):
                raise ParameterError(key, f"expected {self.kind.__name__}, got {type(value).__name__}")
            value = float(value)
        if self.choices is not None and value not in self.choices:
            raise ParameterError(key, f"'{value}' is not one of {', '.join(self.choices)}")
        if self.low is not None and value < self.low:
            raise ParameterError(key, f"{value} is below the lower limit {self.low}")
        if self.high is not None and value > self.high:
            raise ParameterError(key, f"{value} is above the upper limit {self.high}")
        if self.grid is not None and not on_grid(value, self.grid):
            raise ParameterError(key, f"{value} is off the {self.grid} um drawing grid")
        return value

    def check_list(self, key, value):
        if not isinstance(value, list):
            raise ParameterError(key, f"expected list, got {type(value).__name__}")
        if self.low is not None and len(value) < self.low:
            raise ParameterError(key, f"{len(value)} items, below the lower limit {self.low}")
        if self.high is not None and len(value) > self.high:
            raise ParameterError(key, f"{len(value)} items, above the upper limit {self.high}")
        if self.item is None:
            return list(value)
        checked = []
        for index, entry in enumerate(value):
            try:
                checked.append(self.item.check(key, entry))
            except ParameterError as error:
                raise ParameterError(key, f"item {index + 1}: {error.message}") from None
        return checked


def on_grid(value, grid):
    # Decimal text of both, so 4.595 on a 0.005 grid is not lost to binary rounding
    return Fraction(str(value)) % Fraction(str(grid)) == 0


def check(table, schema, section):
    """Return a checked copy of one section; a key without a default is required."""
    if not isinstance(table, dict):
        raise ParameterError(section, "expected a table")
    checked = {}
    for key in table:
        if key not in schema:
            raise ParameterError(f"{section}.{key}", "unknown key")
    for key, field in schema.items():
        if key not in table:
            if field.default is not REQUIRED:
                checked[key] = field.default
                continue
            raise ParameterError(f"{section}.{key}", "missing")
        if table[key] is None and field.default is None:
            checked[key] = None
            continue
        checked[key] = field.check(f"{section}.{key}", table[key])
    return checked


def load(path, section, schema):
    """Read one section of a TOML parameter file and check it."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ParameterError(section, f"parameter file {path} not found")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(section, f"{path} is not valid TOML ({error})")
    if section not in data:
        raise ParameterError(section, f"section missing from {path}")
    extra = sorted(set(data) - {section})
    if extra:
        raise ParameterError(extra[0], f"unknown section in {path}")
    return check(data[section], schema, section)
