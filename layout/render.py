# =============================================================================
# render.py           PNG of the drawn sense core macro
# =============================================================================

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH            = 1400
HEIGHT           = 480


def main():
    source = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
    target = sys.argv[2] if len(sys.argv) > 2 else "doc/sense_core_layout.png"

    view = lay.LayoutView()
    view.load_layout(os.path.join(source, "sense_core.gds"), False)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LAYER_PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(target, WIDTH, HEIGHT)


if __name__ == "__main__":
    main()
