# -----------------------------------------------------------------------------
# __main__.py   Build a primitive's views from its parameter set
# -----------------------------------------------------------------------------

import argparse
import sys

from .guard_ring import GuardRing
from .layout import LayoutError
from .magic import MagicError
from .params import ParameterError
from .translinear_quad import TranslinearQuad

PRIMITIVES = {
    "guard_ring":       GuardRing,
    "translinear_quad": TranslinearQuad,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ensemble_loops",
                                     description="Write a primitive's GDS and SPICE views.")
    parser.add_argument("primitive", choices=sorted(PRIMITIVES))
    parser.add_argument("params", help="TOML parameter set")
    parser.add_argument("--out", default="build", help="build folder (default: build)")
    args = parser.parse_args(argv)

    try:
        primitive = PRIMITIVES[args.primitive].from_file(args.params)
        gds, spice = primitive.build(args.out, name=args.primitive)
    except ParameterError as error:
        print(f"{args.primitive}: bad parameter {error}", file=sys.stderr)
        return 2
    except (MagicError, LayoutError) as error:
        print(f"{args.primitive}: {error}", file=sys.stderr)
        return 1
    print(f"{args.primitive}: wrote {gds} and {spice}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
