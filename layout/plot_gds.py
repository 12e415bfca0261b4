# ==============================================================================
# plot_gds.py -- PNG of a layout from its GDS
# ==============================================================================

import os
import sys

import klayout.lay as lay

# (width, height) in pixels and the (layer, datatype) pairs shown, by view
VIEWS = {
    # wells, diffusion, poly, li, metal 1 and 2, their contacts and the labels
    "tile": ((960, 640), {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44),
                          (68, 20), (68, 44), (69, 20), (67, 5), (68, 5), (69, 5)}),
    # metals 1 to 5 and their vias
    "routed": ((600, 600), {(68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44),
                            (71, 20), (71, 44), (72, 20)}),
}


def main(view_name, gds, png):
    (width, height), shown = VIEWS[view_name]
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    layout = view.active_cellview().layout()
    for layer in view.each_layer():
        info = layout.get_info(layer.layer_index()) if layer.layer_index() >= 0 else None
        layer.visible = info is not None and (info.layer, info.datatype) in shown
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in VIEWS:
        sys.exit(f"usage: plot_gds.py {'|'.join(VIEWS)} GDS PNG")
    main(*sys.argv[1:])
