#!/usr/bin/env python3
"""Layout plot of a drawn cell"""

import os
import sys

import klayout.lay as lay

GDS = "build/layout/boa_core.gds"
PNG = "doc/boa_core_layout.png"
WIDTH = 1200

# Layers drawn, as GDS layer/datatype: well, diffusion, poly, li and metals 1 to 4
SHOWN = ["64/20", "65/20", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20"]


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else GDS
    png = sys.argv[2] if len(sys.argv) > 2 else PNG
    if not os.path.exists(gds):
        sys.exit(f"plot_core: {gds} is missing; run 'make layout' first")

    # Load the layout with the kit's layer colours
    print(f"plot_core: reading {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    colours = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(colours):
        view.load_layer_props(colours)
    view.max_hier()

    # Hide every layer but the ones that show the floorplan
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        props.visible = f"{props.source_layer}/{props.source_datatype}" in SHOWN
        view.set_layer_properties(layer, props)
        layer.next()

    # Save a small image of the whole cell
    box = view.active_cellview().cell.dbbox().enlarged(2, 2)
    view.zoom_box(box)
    height = round(WIDTH * box.height() / box.width())
    view.save_image_with_options(png, WIDTH, height, 0, 2, 0, box, False)
    print(f"plot_core: wrote {png} ({os.path.getsize(png) // 1024} kB, {WIDTH} x {height})")


if __name__ == "__main__":
    main()
