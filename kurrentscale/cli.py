# ------------------------------------------------------------------------------
# cli.py : kurrentscale command line
# ------------------------------------------------------------------------------
"""kurrentscale netlist | bench | layout: the build steps of this stage."""

import argparse
import sys

from . import design, kits


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kurrentscale")
    steps = parser.add_subparsers(dest="step", required=True)
    step = steps.add_parser("netlist", help="render a cell's schematic netlist")
    step.add_argument("cell")
    step.add_argument("design_point")
    step.add_argument("output")
    step = steps.add_parser("bench", help="render a bench deck")
    step.add_argument("bench")
    step.add_argument("design_point")
    step.add_argument("output")
    arguments = parser.parse_args(argv)
    try:
        if arguments.step == "netlist":
            design.netlist(arguments.cell, arguments.design_point, ".", arguments.output)
        else:
            design.bench(arguments.bench, arguments.design_point, ".", arguments.output)
    except (design.DesignError, kits.KitError) as error:
        print(f"kurrentscale: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
