import sys

import klayout.lay as lay

gds, png, layers = sys.argv[1:4]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(layers, True)
view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, 900, 1000, 1, 1, 0, view.box(), False)
