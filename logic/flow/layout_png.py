# picture of the routed test logic for the datasheet:
# klayout -zz -rd gds=GDS -rd lyp=LYP -rd png=PNG -r logic/flow/layout_png.py
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(png, 640, 640)
