# ==============================================================================
# png.py  pictures of the drawn blocks for the documents
# ==============================================================================

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH  = 800
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
FOLDER = "doc/layout"


def render(gds):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    if os.path.exists(LAYERS):
        view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()

    # height follows the cell's aspect so the picture has no margins to speak of
    cell = view.cellview(index).cell
    box = cell.dbbox()
    height = max(100, int(WIDTH * box.height() / max(box.width(), 1e-3)))
    name = cell.name
    os.makedirs(FOLDER, exist_ok=True)
    path = os.path.join(FOLDER, name + ".png")
    view.save_image_with_options(path, WIDTH, height, 0, 0, 0, db.DBox(), False)
    return path


if __name__ == "__main__":
    for gds in sys.argv[1:]:
        print(render(gds))
