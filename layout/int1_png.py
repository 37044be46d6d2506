import os

import pya

ROOT = os.environ.get("INT1_ROOT", ".")
GDS = os.path.join(ROOT, "build", "gds", "int1.gds")
PNG = os.path.join(ROOT, "doc", "int1_layout.png")
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(PNG, 1400, 900)
print(f"int1_png.py: {PNG}")
