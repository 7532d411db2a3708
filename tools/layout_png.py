# =============================================================================
# layout_png.py  Picture of a slice of the drawn macro
# =============================================================================

import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/macro_slice.gds"
TOP = "macro_slice"
PNG = "doc/layout.png"
WIDTH = 560
MARGIN = 0.02

LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main(gds=GDS, png=PNG):
    view = lay.LayoutView()
    for key, value in {"background-color": "#ffffff", "grid-visible": "false",
                       "text-visible": "false", "cell-box-visible": "false"}.items():
        view.set_config(key, value)
    view.load_layout(gds)
    view.load_layer_props(LAYERS)
    view.max_hier()

    layout = view.cellview(0).layout()
    view.select_cell(layout.cell(TOP).cell_index(), 0)
    extent = layout.cell(TOP).dbbox()
    frame = extent.enlarged(extent.width() * MARGIN, extent.width() * MARGIN)
    height = round(WIDTH * frame.height() / frame.width())

    # One sample a pixel keeps the picture of the whole slice small.
    view.save_image_with_options(png, WIDTH, height, 1, 1, 0, frame, False)


if __name__ == "__main__":
    main(*sys.argv[1:])
