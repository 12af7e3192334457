# ------------------------------------------------------------------------------
# vref_layout.py  picture of the vref layout for the design notes
# ------------------------------------------------------------------------------
# Run with a Python that has the klayout module ($PYTHON_EXE) after
# 'make views':  $PYTHON_EXE doc/vref_layout.py [build/gds/vref.gds] [doc/vref_layout.png]

import os
import sys
from pathlib import Path

import klayout.lay as lay

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from wakref import kit  # noqa: E402

SIZE = 900


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/vref.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/vref_layout.png"
    if not os.path.isfile(gds):
        sys.exit(f"vref_layout: {gds} not found; run 'make views' first")
    properties = kit.root() / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not properties.is_file():
        sys.exit(f"vref_layout: layer properties {properties} not found")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(str(properties))
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, SIZE, SIZE)
    print(f"wrote {png}")


if __name__ == "__main__":
    main()
