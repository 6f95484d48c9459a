# ------------------------------------------------------------------------------
# picture.py  PNG picture of a cell's layout
# ------------------------------------------------------------------------------
"""Run as python -m dacgen.views.picture GDS PNG [--width PIXELS]."""

import argparse
import sys

import klayout.lay as lay


def picture(gds, png, width=1200):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    if box.empty():
        raise RuntimeError(f"{gds} holds no shapes")
    height = max(1, round(width * box.height() / box.width()))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_box(box)
    view.save_image(png, width, height)
    return width, height


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dacgen.views.picture")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args(argv)
    try:
        width, height = picture(args.gds, args.png, args.width)
    except RuntimeError as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1
    print(f"picture: wrote {args.png}, {width} x {height} pixels")
    return 0


if __name__ == "__main__":
    sys.exit(main())
