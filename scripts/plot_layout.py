"""Layout pictures of the drawn cells"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def render(cell, width=640, height=480):
    gds = os.path.join(ROOT, "build/layout", f"{cell}.gds")
    png = os.path.join(ROOT, "doc/plots", f"{cell}_layout.png")
    if not os.path.exists(gds):
        raise SystemExit(f"plot_layout: {gds} is missing, run make layout first")

    # Load the cell with the kit's layer colours and draw every level of the hierarchy
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"plot_layout: wrote {png}")


if __name__ == "__main__":
    cells = sys.argv[1:] or [path.stem for path in sorted(Path(ROOT, "layout").glob("*.tcl"))]
    for name in cells:
        render(name)
