# Datasheet picture of the drawn core; run by klayout -zz with gds, lyp and png set by -rd
import pya

WIDTH = 1200
HEIGHT = 300

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# the upper metals hide the devices, so the picture keeps them as outlines
for layer in view.each_layer():
    if layer.source.startswith(("70/20", "71/20", "72/20")):
        layer.dither_pattern = 1
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
