# ============================================================================
# render.py    PNG picture of one cell of a GDS file
# ============================================================================
import argparse
import os
import sys

import klayout.db as kdb
import klayout.lay as lay

BACKGROUND = "#ffffff"
MARGIN = 0.03


def layer_properties():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = os.environ.get("PDK", "sky130A")
    return os.path.join(root, kit, "libs.tech", "klayout", "tech", f"{kit}.lyp")


def open_cell(path, name):
    if not os.path.isfile(path):
        raise ValueError(f"{path} is missing")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise ValueError(f"{path} is not readable GDS: {error}") from None
    cell = layout.cell(name)
    if cell is None:
        names = sorted(c.name for c in layout.each_cell())
        raise ValueError(f"{path} has no cell {name} (it holds {', '.join(names) or 'no cell'})")
    if cell.bbox().empty():
        raise ValueError(f"cell {name} of {path} is empty")
    return layout, cell


def render(path, name, out, width):
    if width < 16:
        raise ValueError(f"width {width} is under 16 pixels")
    layout, cell = open_cell(path, name)
    box = cell.dbbox()

    # the height follows the cell's aspect, so a cell always gives one size
    height = max(16, round(width * box.height() / box.width()))

    properties = layer_properties()
    if not os.path.isfile(properties):
        raise ValueError(f"layer properties {properties} are missing")

    view = lay.LayoutView()
    for key, value in (("background-color", BACKGROUND),
                       ("grid-visible", "false"),
                       ("text-visible", "false"),
                       ("cell-box-visible", "false")):
        view.set_config(key, value)

    index = view.load_layout(path, True)
    view.cellview(index).cell_name = name
    view.load_layer_props(properties)
    view.max_hier()

    # cell box plus margin
    dx = box.width() * MARGIN
    dy = box.height() * MARGIN
    target = kdb.DBox(box.left - dx, box.bottom - dy, box.right + dx, box.top + dy)
    view.save_image_with_options(out, width, height, 0, 1, 0, target, False)
    return width, height, box


def main():
    parser = argparse.ArgumentParser(description="draw one cell of a GDS file into a PNG")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("out")
    parser.add_argument("width", type=int)
    arguments = parser.parse_args()
    try:
        width, height, box = render(arguments.gds, arguments.cell, arguments.out, arguments.width)
    except ValueError as error:
        print(f"render.py: error: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.out}: {width} x {height} px, {arguments.cell} "
          f"{box.width():.3f} x {box.height():.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
