"""Picture of the routed controller from its GDS, drawn with the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 800

# Only the routing metals above M1 are drawn, because the cells' own shapes would cover the wiring
METALS = {20, 30, 40, 50, 60, 70}


def main(gds, image):
    if not Path(gds).is_file():
        print(f"error: no routed GDS at {gds}", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(str(gds))
    layers = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms/asap7/KLayout/asap7.lyp")
    if layers.is_file():
        view.load_layer_props(str(layers))
    for layer in view.each_layer():
        layer.visible = layer.source_layer in METALS and layer.source_datatype == 0
    view.max_hier()
    view.zoom_fit()

    cell = view.active_cellview().cell
    box = cell.dbbox()
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image_with_options(str(image), WIDTH, height, 0, 0, 0, db.DBox(), False)
    print(f"{image}: {WIDTH} x {height} px of {cell.name}, {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: layout_image.py GDS PNG", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
