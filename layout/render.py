# =============================================================================
# render.py           PNG of the drawn sense core leaves
# =============================================================================

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"
SPACING = 6.0

# ring across the top, the other three leaves under it
ROWS = [["ring"], ["bias", "vbe_stack", "ring_buffer"]]


def gather(source):
    """One layout holding every leaf, each copied under its own name."""
    layout = db.Layout()
    top = layout.create_cell("sense_core_leaves")
    y = 0.0
    for row in ROWS:
        x = 0.0
        height = 0.0
        for name in row:
            part = db.Layout()
            part.read(os.path.join(source, name + ".gds"))
            cell = layout.create_cell(name)
            cell.copy_tree(part.cell(name))
            box = cell.dbbox()
            shift = db.DTrans(x - box.left, y - box.top)
            top.insert(db.DCellInstArray(cell.cell_index(), shift))
            x += box.width() + SPACING
            height = max(height, box.height())
        y -= height + SPACING
    return layout


def main():
    source = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
    target = sys.argv[2] if len(sys.argv) > 2 else "doc/sense_core_layout.png"
    layout = gather(source)

    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LAYER_PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(target, 1400, 900)


if __name__ == "__main__":
    main()
