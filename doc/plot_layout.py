"""Pictures of the drawn cells for the datasheet: doc/images/CELL.png from build/layout/CELL.gds.

Run with the Python that has the klayout module ($PYTHON_EXE), after make layout.
"""

import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["error_amp", "gate_buffer", "pass_array"]
WIDTH = 800


def draw(cell, properties):
    layout = os.path.join(ROOT, "build", "layout", f"{cell}.gds")
    if not os.path.isfile(layout):
        sys.exit(f"{layout}: no such file; run make layout first")
    view = lay.LayoutView()
    view.load_layout(layout)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(200, int(WIDTH * box.height() / box.width()))
    image = os.path.join(ROOT, "doc", "images", f"{cell}.png")
    view.save_image(image, WIDTH, min(height, 2 * WIDTH))
    print(image)


def main():
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(properties):
        sys.exit(f"{properties}: no such file")
    for cell in CELLS:
        draw(cell, properties)


if __name__ == "__main__":
    main()
