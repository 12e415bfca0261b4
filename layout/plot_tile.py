# ==============================================================================
# plot_tile.py -- PNG of the tile layout
# ==============================================================================

import os
import sys

import klayout.lay as lay

WIDTH_PX = 660
HEIGHT_PX = 960

# Wells, diffusion, poly, li, metal 1 and 2, their contacts and the labels
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44),
         (68, 20), (68, 44), (69, 20), (67, 5), (68, 5), (69, 5)}


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    layout = view.active_cellview().layout()
    for layer in view.each_layer():
        info = layout.get_info(layer.layer_index()) if layer.layer_index() >= 0 else None
        layer.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.zoom_fit()
    view.save_image(png, WIDTH_PX, HEIGHT_PX)


if __name__ == "__main__":
    main(*sys.argv[1:3])
