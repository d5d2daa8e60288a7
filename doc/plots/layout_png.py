"""Layout pictures of the drawn blocks"""

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def picture(gds, png, width=900, height=560):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"wrote {png}", flush=True)


def main(pairs):
    if not pairs or len(pairs) % 2:
        print("usage: layout_png.py GDS PNG [GDS PNG ...]", file=sys.stderr)
        return 1
    for gds, png in zip(pairs[0::2], pairs[1::2]):
        if not os.path.isfile(gds):
            print(f"no layout {gds}", file=sys.stderr)
            return 1
        picture(gds, png)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
