import os
import sys

import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(sys.argv[1])
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("text-visible", "false")

# text and the kit's marker layers only clutter the picture
for layer in view.each_layer():
    if layer.source_layer in (51, 63) or layer.source_datatype in (2, 25):
        layer.visible = False
view.zoom_fit()
view.save_image(sys.argv[2], 1200, 1000)
