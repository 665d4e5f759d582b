"""Renders each drawn block's GDS to doc/BLOCK.png with the kit's layer colours."""
import os
import sys

import klayout.lay as lay

WIDTH = 800
HEIGHT = 600


def render(gds, png, layer_properties):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    if os.path.exists(layer_properties):
        view.load_layer_props(layer_properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


def main():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    layer_properties = os.path.join(pdk_root, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not sys.argv[1:]:
        sys.exit("usage: picture.py BLOCK.gds ...")
    for gds in sys.argv[1:]:
        if not os.path.exists(gds):
            sys.exit("missing layout: " + gds)
        block = os.path.splitext(os.path.basename(gds))[0]
        render(gds, os.path.join("doc", block + ".png"), layer_properties)
        print("doc/" + block + ".png")


if __name__ == "__main__":
    main()
