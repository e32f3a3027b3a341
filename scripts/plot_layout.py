"""Small PNG of a drawn cell from its GDS, with the kit's layer colours; run under a Python with klayout."""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH = 480
HEIGHT = 360
# boundary, area-id and text layers clutter a small picture
HIDDEN = {(235, 4), (81, 4), (81, 53)}


def top_cell(path):
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"{path}: {len(tops)} top cells, expected one")
    return tops[0].name


def render(gds, png):
    if not LAYER_PROPERTIES.is_file():
        raise SystemExit(f"missing layer properties: {LAYER_PROPERTIES}")
    name = top_cell(gds)
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN or layer.source_datatype in (5, 16):
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(str(png), WIDTH, HEIGHT)
    print(f"{png}: {name}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_layout.py CELL.gds CELL.png")
    render(Path(sys.argv[1]), Path(sys.argv[2]))
