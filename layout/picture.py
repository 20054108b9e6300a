# Generates doc/dac_array.png, the picture of the drawn array, from the GDS
# that make layout writes. Run by make picture through klayout -zz.
import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 900)
