# ---------------------------------------------------------------------------
# core_png.py -- picture of the core layout for the datasheet
# ---------------------------------------------------------------------------
# Run as: klayout -zz -rd gds=IN -rd png=OUT -rd lyp=LAYERS -r layout/core_png.py

import pya

HEIGHT = 1600

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

extent = view.cellview(0).layout().top_cell().dbbox()
width = max(200, int(HEIGHT * extent.width() / extent.height()))
view.save_image(png, width, HEIGHT)
