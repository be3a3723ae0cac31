"""Layout plot of the macro

Renders build/layout/sapct.gds with the kit's KLayout layer colours into
doc/layout.png, with each block named at its centre. Run with the Python
that has the klayout module: $PYTHON_EXE scripts/layout_png.py [GDS]
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

LYP = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
OUT = "doc/layout.png"
NAMES = {"integrator1": "INT1", "integrator2": "INT2", "comparator": "comparator",
         "dac": "DAC", "bias": "bias", "vcm": "vcm"}


def blocks(path):
    """Each placed block's name and outline in um."""
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    found = []
    for inst in top.each_inst():
        name = inst.cell.name
        if name not in NAMES:
            sys.exit(f"layout_png: {path} places an unknown cell {name}")
        found.append((NAMES[name], inst.dbbox()))
    if sorted(n for n, _ in found) != sorted(NAMES.values()):
        sys.exit(f"layout_png: {path} places {sorted(n for n, _ in found)}, not every block")
    return top.dbbox(), found


def main(argv):
    gds = argv[1] if len(argv) > 1 else "build/layout/sapct.gds"
    for f in (gds, LYP):
        if not os.path.exists(f):
            sys.exit(f"layout_png: {f} is missing")
    outline, found = blocks(gds)
    print(f"layout_png: macro {outline.width():.1f} x {outline.height():.1f} um")

    # render with the kit's colours, each block outlined and named
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("ruler-color", "#000000")
    for name, box in found:
        note = lay.Annotation()
        note.p1 = box.p1
        note.p2 = box.p2
        note.fmt = name
        note.fmt_x = ""
        note.fmt_y = ""
        note.style = lay.Annotation.StyleLine
        note.outline = lay.Annotation.OutlineBox
        note.main_position = lay.Annotation.PositionCenter
        view.insert_annotation(note)
        print(f"layout_png: {name} {box.width():.1f} x {box.height():.1f} um")
    view.zoom_box(outline.enlarged(10, 10))
    width = 1200
    view.save_image(OUT, width, int(width * (outline.height() + 20) / (outline.width() + 20)))
    print(f"wrote {OUT}")


if __name__ == "__main__":
    main(sys.argv)
