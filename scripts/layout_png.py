#!/usr/bin/env python3
"""Picture of a GDS cell in the IHP SG13G2 layer colours, with the whole cell and its outline in view."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 900
TALLEST = 1200
MARGIN = 0.03


def layer_properties():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def show_only(view, layers):
    """Hides every layer whose GDS layer number is not in layers."""
    node = view.begin_layers()
    while not node.at_end():
        properties = node.current().dup()
        properties.visible = properties.source_layer in layers
        view.set_layer_properties(node, properties)
        node.next()


def render(gds, png, name=None, width=WIDTH, layers=None):
    gds, png, properties = Path(gds), Path(png), layer_properties()
    for path in (gds, properties):
        if not path.is_file():
            raise RuntimeError(f"no file at {path}")

    view = lay.LayoutView()
    cellview = view.cellview(view.load_layout(str(gds), False))
    layout = cellview.layout()
    if name:
        if layout.cell(name) is None:
            raise RuntimeError(f"{gds} has no cell {name}")
        cellview.set_cell_name(name)
    elif len(list(layout.top_cells())) != 1:
        raise RuntimeError(f"{gds} has {len(list(layout.top_cells()))} top cells, so the cell must be named with --cell")
    box = cellview.cell.dbbox()
    if box.empty() or box.width() <= 0:
        raise RuntimeError(f"cell {cellview.cell.name} in {gds} is empty")

    view.load_layer_props(str(properties))
    if layers is not None:
        show_only(view, layers)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    outline = lay.Annotation()
    outline.p1, outline.p2 = box.p1, box.p2
    outline.outline = lay.Annotation.OutlineBox
    outline.style = lay.Annotation.StyleLine
    outline.fmt = outline.fmt_x = outline.fmt_y = ""
    view.insert_annotation(outline)

    # the image keeps the cell's aspect ratio, so the frame is widened to match it
    height = min(TALLEST, max(1, round(width * box.height() / box.width())))
    frame = box.enlarged(MARGIN * box.width(), MARGIN * box.height())
    scale = max(frame.width() / width, frame.height() / height)
    frame = db.DBox(frame.center().x - scale * width / 2, frame.center().y - scale * height / 2,
                    frame.center().x + scale * width / 2, frame.center().y + scale * height / 2)
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 0, 2, 0, frame, False)
    return width, height


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--cell", help="cell to draw (default: the only top cell)")
    parser.add_argument("--width", type=int, default=WIDTH, help="image width in pixels")
    options = parser.parse_args(argv)
    try:
        width, height = render(options.gds, options.png, options.cell, options.width)
    except RuntimeError as error:
        print(f"layout_png: {error}", file=sys.stderr)
        return 1
    print(f"{options.png}: {width} x {height} px, {options.png.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
