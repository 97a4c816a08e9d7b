"""A PNG of a GDS top cell, drawn with KLayout's view outside its window."""

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

from .tech import LABEL, LAYER

# fill colour and KLayout dither pattern, bottom layer first
STYLE = {
    "nwell": (0xb8b8b8, 5),
    "diff": (0x2e8b3a, 0),
    "tap": (0x7b5a2a, 0),
    "poly": (0xd02020, 8),
    "li": (0x8a4fd0, 2),
    "met1": (0x2060e0, 9),
    "met2": (0xe08a10, 10),
    "met3": (0x10a0a0, 11),
    "met4": (0xc03090, 12),
    "capm": (0x404040, 13),
}
MARGIN = 0.03
HIGHEST = 8000


class FigureError(RuntimeError):
    pass


def layer(view, source, name, colour, pattern):
    node = lay.LayerPropertiesNode()
    node.source = source
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = pattern
    node.width = 1
    view.insert_layer(view.end_layers(), node)


def render(gds, cell, png, width=1600, labels=False):
    """Draws the cell of the GDS file to png, width pixels wide. Returns (width, height)."""
    gds, png = Path(gds), Path(png)
    if not gds.is_file():
        raise FigureError(f"{gds} is not a file")
    if width < 16 or width > HIGHEST:
        raise FigureError(f"a width of {width} pixels is outside 16 to {HIGHEST}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true" if labels else "false")
    view.set_config("default-text-size", "0.3")
    try:
        index = view.load_layout(str(gds), False)
    except RuntimeError as error:
        raise FigureError(f"KLayout cannot read {gds}: {error}") from None
    cellview = view.cellview(index)
    top = cellview.layout().cell(cell)
    if top is None:
        names = sorted(found.name for found in cellview.layout().top_cells())
        raise FigureError(f"{gds} has no cell {cell}; its top cells: {', '.join(names) or 'none'}")
    box = top.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise FigureError(f"{cell} in {gds} draws nothing")
    height = max(1, round(width * box.height() / box.width()))
    if height > HIGHEST:
        raise FigureError(f"{cell} is {box.height() / box.width():.1f} times as tall as wide, {height} pixels at this width")
    cellview.cell = top
    view.clear_layers()
    for name, (colour, pattern) in STYLE.items():
        layer(view, f"{LAYER[name][0]}/{LAYER[name][1]}@{index + 1}", name, colour, pattern)
    if labels:
        for name, (number, datatype) in LABEL.items():
            layer(view, f"{number}/{datatype}@{index + 1}", f"{name} label", 0x000000, 1)
    view.max_hier()
    png.parent.mkdir(parents=True, exist_ok=True)
    target = box.enlarged(box.width() * MARGIN, box.height() * MARGIN)
    png.unlink(missing_ok=True)
    try:
        view.save_image_with_options(str(png), width, height, 0, 2, 0, target, False)
    except RuntimeError as error:
        raise FigureError(f"KLayout cannot write {png}: {error}") from None
    if not png.is_file():
        raise FigureError(f"KLayout wrote no {png}")
    return width, height


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m enalp.primitives.figure")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1600, help="in pixels; the height follows the cell")
    parser.add_argument("--labels", action="store_true", help="print the net labels too")
    args = parser.parse_args(argv)
    try:
        width, height = render(args.gds, args.cell, args.png, args.width, args.labels)
    except FigureError as error:
        print(f"figure: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.png}, {width} by {height} pixels")
    return 0


if __name__ == "__main__":
    sys.exit(main())
