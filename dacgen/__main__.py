# ------------------------------------------------------------------------------
# __main__.py  command line: python -m dacgen build --sizes FILE --out DIR
# ------------------------------------------------------------------------------

import argparse
import sys

from .build import build
from .layout.canvas import LayoutError
from .sizes import SizeError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dacgen")
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("build", help="write GDS and SPICE of the leaf cells")
    make.add_argument("--sizes", default="specs/provisional_sizes.yaml")
    make.add_argument("--out", default="build/dac10")
    make.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    try:
        written = build(args.sizes, args.out, args.cells or None)
    except (SizeError, LayoutError, KeyError) as error:
        print(f"dacgen: {error}", file=sys.stderr)
        return 1
    print(f"dacgen: wrote {', '.join(written)} into {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
