"""Render a cell of a GDS file to PNG with the kit's KLayout layer colours."""

import argparse
import os
import re
import sys

import klayout.db as kdb
import klayout.lay as lay

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from snetile import tech  # noqa: E402

LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"


class PictureError(ValueError):
    """A GDS, cell, size or layer-properties file that no picture can be made of."""


def parse_size(text):
    m = re.fullmatch(r"(\d+)x(\d+)", text)
    if not m:
        raise PictureError(f"size {text!r} is not WIDTHxHEIGHT in pixels")
    width, height = int(m.group(1)), int(m.group(2))
    if not (16 <= width <= 4000 and 16 <= height <= 4000):
        raise PictureError(f"size {text} is outside 16 to 4000 pixels a side")
    return width, height


def render(gds, cell, png, width, height):
    if not os.path.isfile(gds):
        raise PictureError(f"no GDS file at {gds}")
    try:
        lyp = tech.kit_file(LAYER_PROPERTIES, "layer properties")
    except tech.KitError as e:
        raise PictureError(str(e)) from None
    view = lay.LayoutView()
    try:
        view.load_layout(gds, True)
    except RuntimeError as e:
        raise PictureError(f"{gds} cannot be read: {str(e).splitlines()[0]}") from None
    layout = view.cellview(0).layout()
    if not layout.has_cell(cell):
        raise PictureError(f"no cell {cell} in {gds}")
    view.load_layer_props(lyp)
    view.cellview(0).set_cell_name(cell)
    view.max_hier()
    view.zoom_fit()

    # Write through a temporary name so that a failed render leaves no picture behind.
    tmp = png + ".tmp.png"
    try:
        view.save_image_with_options(tmp, width, height, 0, 1, 0, kdb.DBox(), False)
        os.replace(tmp, png)
    except (RuntimeError, OSError) as e:
        raise PictureError(f"{png} cannot be written: {str(e).splitlines()[0]}") from None
    finally:
        if os.path.exists(tmp):
            os.remove(tmp)


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        sys.stderr.write(f"pictures: error: {message}\n")
        sys.exit(2)


def main(argv=None):
    ap = _Parser(prog="pictures.py")
    ap.add_argument("gds")
    ap.add_argument("cell")
    ap.add_argument("png")
    ap.add_argument("--size", default="1200x600", help="WIDTHxHEIGHT in pixels (default 1200x600)")
    args = ap.parse_args(argv)
    try:
        width, height = parse_size(args.size)
        render(args.gds, args.cell, args.png, width, height)
    except PictureError as e:
        sys.stderr.write(f"pictures: error: {e}\n")
        return 2
    print(f"{args.cell} ({width} x {height} px) -> {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
