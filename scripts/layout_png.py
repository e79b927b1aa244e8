# ============================================================================
# layout_png.py  PNG pictures of the drawn blocks, run inside KLayout
# ============================================================================
# klayout -zz -r scripts/layout_png.py -rd cell=ensor_core -rd out=doc/img/ensor_core.png

import pya

tech = "/opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
index = view.load_layout("build/gds/%s.gds" % cell, True)
try:
    view.load_layer_props(tech)
except RuntimeError:
    pass
view.max_hier()
view.zoom_fit()
view.save_image(out, 900, 600)
