# -----------------------------------------------------------------------------
# __main__.py   Build a primitive's views from its parameter set
# -----------------------------------------------------------------------------

import argparse
import re
import sys

from .flow.layout import LayoutError
from .flow.magic import MagicError
from .flow.params import ParameterError
from .primitives.cascode_mirror import CascodeMirror
from .primitives.guard_ring import GuardRing
from .primitives.translinear_quad import TranslinearQuad
from .primitives.trim_dac import TrimDac

PRIMITIVES = {
    "cascode_mirror":   CascodeMirror,
    "guard_ring":       GuardRing,
    "translinear_quad": TranslinearQuad,
    "trim_dac":         TrimDac,
}


def cell_name(text):
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", text):
        raise argparse.ArgumentTypeError(f"'{text}' is not a cell name (letters, digits, underscores)")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ensemble_loops",
                                     description="Write a primitive's GDS and SPICE views.")
    parser.add_argument("primitive", choices=sorted(PRIMITIVES))
    parser.add_argument("params", help="TOML parameter set")
    parser.add_argument("--out", default="build", help="build folder (default: build)")
    parser.add_argument("--name", type=cell_name, help="cell name (default: the primitive's)")
    args = parser.parse_args(argv)
    name = args.name or args.primitive

    try:
        primitive = PRIMITIVES[args.primitive].from_file(args.params)
        gds, spice = primitive.build(args.out, name=name)
    except ParameterError as error:
        print(f"{name}: bad parameter {error}", file=sys.stderr)
        return 2
    except (MagicError, LayoutError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    print(f"{name}: wrote {gds} and {spice}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
