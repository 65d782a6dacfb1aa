# ----------------------------------------------------------------------------
# plot_layout.py  PNG of the core's GDS
# ----------------------------------------------------------------------------
# klayout -zz -r layout/plot_layout.py -rd gds=build/layout/gotrim_core.gds -rd png=doc/gotrim_core_layout.png

import os

import pya

LAYERS = {
    (64, 20): "#60c060",   # nwell
    (65, 20): "#a0a0a0",   # diffusion
    (66, 20): "#d04040",   # poly
    (67, 20): "#8080ff",   # local interconnect
    (68, 20): "#4060ff",   # metal1
    (69, 20): "#c040c0",   # metal2
    (70, 20): "#20b0b0",   # metal3
    (71, 20): "#d0a000",   # metal4
    (89, 44): "#ff8040",   # capm
}

view = pya.LayoutView()
view.load_layout(gds, False)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.clear_layers()
for (layer, datatype), colour in LAYERS.items():
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}"
    node.fill_color = int(colour[1:], 16)
    node.frame_color = int(colour[1:], 16)
    node.dither_pattern = 1
    view.insert_layer(view.end_layers(), node)
view.zoom_fit()
view.save_image(png, int(os.environ.get("WIDTH", "1200")), int(os.environ.get("HEIGHT", "900")))
print(f"plot_layout: wrote {png}")
