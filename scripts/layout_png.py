"""Draw a GDS as a small PNG with the kit's layer colours.

usage: $PYTHON_EXE scripts/layout_png.py LAYOUT.gds OUT.png [WIDTH]
"""

import os
import sys

import klayout.lay as lay


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: layout_png.py LAYOUT.gds OUT.png [WIDTH]")
    layout, out = argv[1], argv[2]
    width = int(argv[3]) if len(argv) > 3 else 900
    if not os.path.exists(layout):
        sys.exit(f"no layout {layout}")
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.exists(properties):
        sys.exit(f"no layer properties {properties}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(layout, True)
    view.load_layer_props(properties)
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(1.0, 1.0)
    height = max(1, int(round(width * box.height() / box.width())))
    view.save_image_with_options(out, width, height, 0, 2, 0, box, False)
    if os.path.getsize(out) > 200_000:
        sys.exit(f"{out} is {os.path.getsize(out)} bytes, over the 200 kB that the repository keeps")


if __name__ == "__main__":
    main(sys.argv)
