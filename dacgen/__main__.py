# ------------------------------------------------------------------------------
# __main__.py  command line of dacgen
# ------------------------------------------------------------------------------

import argparse
import os
import sys

from . import mismatch, sequence, sizing, spec
from .build import build
from .layout.canvas import LayoutError
from .sizes import SizeError


def run_build(args):
    written = build(args.sizes, args.out, args.cells or None)
    print(f"dacgen: wrote {', '.join(written)} into {args.out}")


def run_extract(args):
    table = spec.load(args.spec)
    corners = mismatch.read_corners(args.corners)
    result = mismatch.extract(table, corners, args.out, args.jobs)
    print(mismatch.report(result))
    print(f"dacgen: wrote {os.path.join(args.out, 'mismatch.json')}")


def run_size(args):
    table = spec.load(args.spec)
    corners = mismatch.read_corners(args.corners)
    result = sizing.size(table, args.mismatch, corners, args.out, args.jobs)
    print(sizing.report(result))
    print(f"dacgen: wrote {os.path.join(args.out, 'sizes.json')}")


def run_sequence(args):
    table = spec.load(args.spec)
    result = sequence.make(table, args.sizes or os.path.join(args.out, "sizes.json"), args.out)
    print(sequence.report(result))
    print(f"dacgen: wrote {os.path.join(args.out, 'sequence.txt')}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dacgen")
    commands = parser.add_subparsers(dest="command", required=True)

    make = commands.add_parser("build", help="write GDS and SPICE of the leaf cells")
    make.add_argument("--sizes", default="build/dac10/sizes.json")
    make.add_argument("--out", default="build/dac10")
    make.add_argument("cells", nargs="*")
    make.set_defaults(run=run_build)

    extract = commands.add_parser("extract", help="pair Monte Carlo and the A_VT, A_beta fit")
    extract.add_argument("--spec", default="specs/dac10.yaml")
    extract.add_argument("--corners", default="signoff/dac10.limits.toml")
    extract.add_argument("--out", default="build/dac10")
    extract.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    extract.set_defaults(run=run_extract)

    sizer = commands.add_parser("size", help="size the cells from the specification and the mismatch")
    sizer.add_argument("--spec", default="specs/dac10.yaml")
    sizer.add_argument("--mismatch", default="build/dac10/mismatch.json")
    sizer.add_argument("--corners", default="signoff/dac10.limits.toml")
    sizer.add_argument("--out", default="build/dac10")
    sizer.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    sizer.set_defaults(run=run_size)

    order = commands.add_parser("sequence", help="search the switching sequence of the MSB sites")
    order.add_argument("--spec", default="specs/dac10.yaml")
    order.add_argument("--sizes", default=None, help="default: OUT/sizes.json")
    order.add_argument("--out", default="build/dac10")
    order.set_defaults(run=run_sequence)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (SizeError, LayoutError, KeyError, spec.SpecError, mismatch.MismatchError,
            sizing.SizingError, sequence.SequenceError) as error:
        print(f"dacgen: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
