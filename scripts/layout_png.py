"""Layout plot of the first integrator core

Renders build/layout/integrator1.gds with the kit's KLayout layer
colours into doc/layout.png. Run with the Python that has the klayout
module: $PYTHON_EXE scripts/layout_png.py
"""
import os
import sys

import klayout.lay as lay

GDS = "build/layout/integrator1.gds"
LYP = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
OUT = "doc/layout.png"


def main():
    for f in (GDS, LYP):
        if not os.path.exists(f):
            sys.exit(f"layout_png: {f} is missing")
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(LYP)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(OUT, 1000, 640)
    print(f"wrote {OUT}")


if __name__ == "__main__":
    main()
