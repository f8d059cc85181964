# -----------------------------------------------------------------------------
# __main__.py   Hand sizing of muldiv and its datasheet
# -----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from ...flow.spice_run import SizingError
from .budgets import by_budget, run_budgets
from .corners import sized
from .figure import spec_limits, worst
from .report import report_text
from . import study


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ensemble_loops.muldiv.sizing",
                                     description="Hand sizing of the multiplier/divider.")
    parser.add_argument("--doc", help="write the sizing datasheet here")
    parser.add_argument("--run-dir", help="keep each process's ngspice run under this folder")
    parser.add_argument("--ngspice", default="ngspice", help="ngspice executable")
    args = parser.parse_args(argv)

    try:
        library, design = sized(args.run_dir, args.ngspice, study.geometries())
        budgets = run_budgets(library, design, spec_limits())
    except SizingError as error:
        print(f"sizing failed: {error}", file=sys.stderr)
        return 1

    text = report_text(library, design, budgets)
    if args.doc:
        Path(args.doc).write_text(text)
    for name, group in by_budget(budgets).items():
        found = worst(group)
        print(f"{name:<17} {found.corner:<16} {found.value:10.3f} {found.unit:<4} "
              f"limit {found.limit:8.3f}  margin {found.margin:8.3f}  "
              f"{'met' if found.met else 'MISSED'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
