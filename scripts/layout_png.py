"""Layout plot of both integrators

Renders build/layout/integrator1.gds and integrator2.gds side by side with
the kit's KLayout layer colours into doc/layout.png. Run with the Python that
has the klayout module: $PYTHON_EXE scripts/layout_png.py
"""
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

CELLS = ["integrator1", "integrator2"]
LYP = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
OUT = "doc/layout.png"
GAP = 20.0   # um between the two cells


def main():
    files = [f"build/layout/{cell}.gds" for cell in CELLS]
    for f in files + [LYP]:
        if not os.path.exists(f):
            sys.exit(f"layout_png: {f} is missing")

    # place the cells side by side in one layout
    both = db.Layout()
    top = both.create_cell("integrators")
    x = 0.0
    for cell, f in zip(CELLS, files):
        one = db.Layout()
        one.read(f)
        source = one.cell(cell)
        if source is None:
            sys.exit(f"layout_png: {f} has no cell {cell}")
        target = both.create_cell(cell)
        target.copy_tree(source)
        box = target.dbbox()
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        print(f"layout_png: {cell} {box.width():.1f} x {box.height():.1f} um")
        x += box.width() + GAP

    # render with the kit's colours
    with tempfile.TemporaryDirectory() as folder:
        gds = os.path.join(folder, "integrators.gds")
        both.write(gds)
        view = lay.LayoutView()
        view.load_layout(gds, True)
        view.load_layer_props(LYP)
        view.max_hier()
        view.zoom_fit()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.save_image(OUT, 1000, 300)
    print(f"wrote {OUT}")


if __name__ == "__main__":
    main()
