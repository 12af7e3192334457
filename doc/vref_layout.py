# ------------------------------------------------------------------------------
# vref_layout.py  picture of the vref layout for the design notes
# ------------------------------------------------------------------------------
# Run with a Python that has the klayout module ($PYTHON_EXE) after
# 'make views':  $PYTHON_EXE doc/vref_layout.py [build/gds/vref.gds] [doc/vref_layout.png]

import os
import sys

import klayout.lay as lay

SIZE = 900


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/vref.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/vref_layout.png"
    if not os.path.isfile(gds):
        sys.exit(f"vref_layout: {gds} not found; run 'make views' first")
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(properties):
        sys.exit(f"vref_layout: layer properties {properties} not found")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, SIZE, SIZE)
    print(f"wrote {png}")


if __name__ == "__main__":
    main()
