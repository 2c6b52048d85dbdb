import os
import sys

import pya

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
PROPERTIES = os.path.join(KIT, "libs.tech/klayout/tech/sg13g2.lyp")

# Layers drawn, bottom up; the rest (implants, markers, texts) is hidden
SHOWN = {(1, 0), (5, 0), (128, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (134, 0)}


def main(gds, png):
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(PROPERTIES)
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        iterator.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()

    # Long side 1400 pixels, the short side in the drawing's proportion
    box = view.cellview(0).layout().top_cell().dbbox()
    scale = 1400 / max(box.width(), box.height())
    width = max(200, round(box.width() * scale))
    height = max(200, round(box.height() * scale))
    view.save_image_with_options(png, width, height, 1, 1, 0, pya.DBox(), False)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/ndpa_core.gds",
         sys.argv[2] if len(sys.argv) > 2 else "doc/ndpa_core.png")
