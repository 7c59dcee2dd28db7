# Layout picture of the drawn core
import os

import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(source, 0)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(target, int(width), int(height))
print(f"plot: {target}")
