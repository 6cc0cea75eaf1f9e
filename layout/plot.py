import os

import pya

# Every layer is shown with the kit's colours; the text of the PCells and the pins are hidden.
technology = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.load_layout(gds, True)
view.load_layer_props(technology)
view.max_hier()
for layer in view.each_layer():
    if layer.source_datatype in (2, 25) or layer.source_layer == 63:
        layer.visible = False
view.zoom_fit()
view.save_image(png, int(width), int(height))
