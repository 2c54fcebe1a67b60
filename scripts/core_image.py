import os
import sys

import pya

# IMAGE OF THE DRAWN CORE
gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png"
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image_with_options(png, 900, 780, 0, 1, 0, pya.DBox(), False)
