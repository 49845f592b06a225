# ----------------------------------------------------------------------------
# plot_layout.py -- pictures of the drawn cells for the datasheet
# ----------------------------------------------------------------------------
# Generator of doc/layout_*.png: python3 doc/plot_layout.py CELL ...

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                                "klayout", "tech", "sg13g2.lyp")


def picture(cell, width=900, height=360):
    view = lay.LayoutView()
    view.load_layout(os.path.join("build", "layout", f"{cell}.gds"), True)
    if os.path.isfile(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(os.path.join("doc", f"layout_{cell}.png"), width, height)


if __name__ == "__main__":
    for name in sys.argv[1:] or ["gc_dly"]:
        picture(name)
