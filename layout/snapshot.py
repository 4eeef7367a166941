# ==============================================================================
# snapshot.py: PNG of each drawn cell from its GDS
# ==============================================================================
# Runs under the kit's Python ($PYTHON_EXE), whose klayout module can render.
import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def snapshot(gds, png, width=900):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox()
    # A long, low cell gets a wider picture so that its rows stay legible
    width = max(width, min(2400, int(width * box.width() / box.height() / 3)))
    height = int(width * box.height() / box.width()) + 1
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    for gds, png in zip(sys.argv[1::2], sys.argv[2::2]):
        snapshot(gds, png)
