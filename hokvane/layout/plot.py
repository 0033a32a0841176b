# ------------------------------------------------------------------------------
# plot.py    renders a GDS cell to a PNG
# ------------------------------------------------------------------------------

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

from . import tech

# ------------------------------------------------------------------------------
# Layer styles
# ------------------------------------------------------------------------------

# dither patterns of the KLayout default set
SOLID  = 0
HOLLOW = 1
DOTTED = 2
LEFT   = 5
RIGHT  = 9
CROSS  = 13

# Later entries are drawn over earlier ones, so wells come first and cuts last.
LAYER_STYLES = (
    # name          layer               colour     pattern
    ("NWell",       tech.NWELL,         0x6a8f3a,  HOLLOW),
    ("Activ",       tech.ACTIV,         0x00b050,  DOTTED),
    ("pSD",         tech.PSD,           0xb89a00,  HOLLOW),
    ("GatPoly",     tech.GATPOLY,       0xd00000,  LEFT),
    ("SalBlock",    tech.SALBLOCK,      0xff6a00,  HOLLOW),
    ("PolyRes",     tech.POLYRES,       0x9b00c8,  HOLLOW),
    ("Metal1",      tech.METAL1,        0x2060ff,  RIGHT),
    ("Metal2",      tech.METAL2,        0xd400b0,  LEFT),
    ("Metal3",      tech.METAL3,        0x00a3a3,  RIGHT),
    ("Metal4",      tech.METAL4,        0x8c8c00,  LEFT),
    ("Metal5",      tech.METAL5,        0x7b3fe4,  RIGHT),
    ("MIM",         tech.MIM,           0xe0202a,  CROSS),
    ("TopMetal1",   tech.TOPMETAL1,     0xff9a00,  HOLLOW),
    ("TopVia1",     tech.TOPVIA1,       0x8a4b00,  SOLID),
    ("Via4",        tech.VIA4,          0x5a5a00,  SOLID),
    ("Via3",        tech.VIA3,          0x005f5f,  SOLID),
    ("Via2",        tech.VIA2,          0x7a0a6e,  SOLID),
    ("Via1",        tech.VIA1,          0x1f3a93,  SOLID),
    ("Cont",        tech.CONT,          0x000000,  SOLID),
)

# pin labels, drawn as text only
TEXT_LAYERS = (
    ("Metal1.text",     tech.METAL1TXT),
    ("Metal2.text",     tech.METAL2TXT),
    ("Metal3.text",     tech.METAL3TXT),
    ("Metal4.text",     tech.METAL4TXT),
    ("Metal5.text",     tech.METAL5TXT),
    ("TopMetal1.text",  tech.TOPMETAL1TXT),
)

MARGIN      = 0.03    # of the larger cell side, on every edge
RULER_STRIP = 36      # pixels kept free below the cell for the scale bar
MAX_ASPECT  = 4.0     # height limit as a multiple of the width

# ------------------------------------------------------------------------------
# Loading
# ------------------------------------------------------------------------------

class PlotError(Exception):
    pass


def read_top_cell(path, cell_name=None):
    """Reads a GDS and returns (layout, top cell); raises PlotError on any fault."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise PlotError(f"{path}: cannot read layout ({error})") from None

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise PlotError(f"{path}: no cell named {cell_name}")
        return layout, cell

    tops = layout.top_cells()
    if not tops:
        raise PlotError(f"{path}: layout holds no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise PlotError(f"{path}: several top cells ({names}), pick one with --cell")
    return layout, tops[0]

# ------------------------------------------------------------------------------
# View setup
# ------------------------------------------------------------------------------

def layer_node(name, layer, colour, pattern):
    node = lay.LayerPropertiesNode()
    node.name = name
    node.source = f"{layer[0]}/{layer[1]}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = pattern
    node.width = 1
    node.visible = True
    return node




def setup_view(view, set_name):
    # The scale bar belongs to the grid, so the grid stays on with invisible
    # lines at every zoom step.
    for option, value in (
        ("background-color",    "#ffffff"),
        ("grid-visible",        "true"),
        ("grid-style0",         "invisible"),
        ("grid-style1",         "invisible"),
        ("grid-style2",         "invisible"),
        ("grid-show-ruler",     "true"),
        ("grid-ruler-color",    "#000000"),
        ("text-visible",        "true"),
        ("text-color",          "#000000"),
        ("text-font",           "0"),
        ("apply-text-trans",    "true"),
        ("bitmap-oversampling", "1"),
    ):
        view.set_config(option, value)

    view.clear_layers()
    if set_name == "all":
        view.add_missing_layers()
        return
    for name, layer, colour, pattern in LAYER_STYLES:
        view.insert_layer(view.end_layers(), layer_node(name, layer, colour, pattern))
    for name, layer in TEXT_LAYERS:
        view.insert_layer(view.end_layers(), layer_node(name, layer, 0x000000, HOLLOW))

# ------------------------------------------------------------------------------
# Rendering
# ------------------------------------------------------------------------------

def render(path, out, width=1200, layer_set="default", cell_name=None):
    """Writes the cell to a PNG and returns (cell name, width um, height um)."""
    _, cell = read_top_cell(path, cell_name)
    box = cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise PlotError(f"{path}: cell {cell.name} is empty")
    if width < 16:
        raise PlotError(f"image width {width} is too small")

    side = max(box.width(), box.height())
    target = box.enlarged(side * MARGIN, side * MARGIN)
    pixel = target.width() / width
    target = db.DBox(target.left, target.bottom - RULER_STRIP * pixel,
                     target.right, target.top)
    height = round(target.height() / pixel)
    height = max(16, min(height, round(width * MAX_ASPECT)))

    try:
        os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    except OSError as error:
        raise PlotError(f"{out}: cannot create folder ({error.strerror})") from None

    # The PNG carries the view box as a text chunk, so the view is zoomed to
    # the drawn area first to keep that chunk in step with the picture.
    view = lay.LayoutView()
    try:
        index = view.load_layout(path, False)
        view.cellview(index).cell_name = cell.name
        setup_view(view, layer_set)
        view.min_hier_levels = 0
        view.max_hier()
        view.zoom_box(target)
        view.save_image_with_options(out, width, height, 1, 1, 1, target, False)
    except RuntimeError as error:
        raise PlotError(f"{out}: cannot render ({error})") from None
    finally:
        view.destroy()

    if not os.path.isfile(out) or os.path.getsize(out) == 0:
        raise PlotError(f"{out}: image was not written")
    return cell.name, box.width(), box.height()

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m hokvane.layout.plot",
        description="Render a GDS cell to a PNG.")
    parser.add_argument("gds")
    parser.add_argument("--out", required=True, help="PNG file to write")
    parser.add_argument("--width", type=int, default=1200, help="image width in pixels")
    parser.add_argument("--layers", choices=("default", "all"), default="default",
                        help="default: fixed SG13G2 set, all: every layer in the file")
    parser.add_argument("--cell", help="cell to draw when the file has several top cells")
    args = parser.parse_args(argv)

    try:
        name, width, height = render(args.gds, args.out, args.width, args.layers, args.cell)
    except PlotError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    print(f"{name}: {width:.2f} x {height:.2f} um -> {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
