"""Column slice layout plot."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/column_slice.gds"
PNG = "doc/column_slice_layout.png"
LAYER_PROPERTIES = os.path.join(
    os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"
)

# Drawn layers shown, by GDS number: wells, diffusion, poly, contacts and metals
SHOWN = {(31, 0), (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (44, 0)}


def main(gds=GDS, png=PNG):
    if not os.path.isfile(gds):
        sys.exit(f"no layout at {gds}: run make layout first")
    print(f"reading {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if not os.path.isfile(LAYER_PROPERTIES):
        sys.exit(f"no layer properties at {LAYER_PROPERTIES}")
    view.load_layer_props(LAYER_PROPERTIES)

    # Hide marker and text layers
    layout = view.cellview(0).layout()
    for node in view.each_layer():
        source = (node.source_layer, node.source_datatype)
        node.visible = source in SHOWN
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    print(f"slice {box.width():.2f} x {box.height():.2f} um")

    # Keep the image upright and small
    height = 1400
    width = max(100, int(height * box.width() / box.height()) + 20)
    view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)
    print(f"wrote {png} ({os.path.getsize(png) // 1024} kB)")


if __name__ == "__main__":
    main(*sys.argv[1:])
