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
    (72, 20): "#e04060",   # metal5
    (89, 44): "#ff8040",   # capm
    (97, 44): "#ff8040",   # capm2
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

# The picture takes the layout's own proportions, so that the core fills it
box = view.active_cellview().layout().top_cell().dbbox()
width = int(os.environ.get("WIDTH", "1600"))
height = int(os.environ.get("HEIGHT", str(max(200, round(width * box.height() / box.width() * 1.05)))))
view.save_image(png, width, height)
print(f"plot_layout: wrote {png}")
