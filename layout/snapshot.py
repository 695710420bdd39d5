# A PNG of a drawn cell with the kit's layer colours, for the docs.
#   klayout -zz -r layout/snapshot.py -rd gds=build/gds/hsw_iso.gds -rd png=doc/hsw_iso_layout.png
#   (optional: -rd width=PIXELS -rd height=PIXELS, default 900 x 700)
import os

import pya

tech = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
view = pya.LayoutView()
view.load_layout(gds, "sg13g2")  # noqa: F821 (set by -rd)
view.load_layer_props(tech)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(png, int(globals().get("width", 900)), int(globals().get("height", 700)))  # noqa: F821
print(f"wrote {png}")  # noqa: F821
