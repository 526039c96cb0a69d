# ==============================================================================
# plot.py : PNG of a drawn cell with the kit's layer colours
# ==============================================================================
# klayout -zz -rd gds=build/gds/ifvga_core.gds -rd png=doc/ifvga_core_layout.png -r layout/plot.py

import os

import pya

SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}
WIDTH, HEIGHT = 1100, 1000

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# drawing layers only, so that implants and cuts do not hide the devices
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current().dup()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.set_layer_properties(layers, node)
    layers.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
