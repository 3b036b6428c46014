# CHEP stage picture

import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

# Load the layout with the kit's layer colours where known
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.max_hier()
view.zoom_fit()

# Hide the implant and marker layers, which cover everything
hidden = {(14, 0), (44, 0), (7, 0), (31, 0), (1, 20), (46, 21)}
iterator = view.begin_layers()
while not iterator.at_end():
    properties = iterator.current()
    if (properties.source_layer, properties.source_datatype) in hidden:
        properties.visible = False
        view.set_layer_properties(iterator, properties)
    iterator.next()

print(f"stage_png: writing {png}")
view.save_image(png, 1400, 560)
