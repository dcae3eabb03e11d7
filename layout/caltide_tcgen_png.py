"""Picture of the drawn generator, with the kit's layer colours."""

import os
import sys

import klayout.lay as lay

source, target = sys.argv[1:3]
view = lay.LayoutView()
view.load_layout(source)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(target, 1400, 660)
