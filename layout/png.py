# ==============================================================================
# png.py : render a GDS to a small PNG
# ==============================================================================

import os
import sys

import klayout.db as db
import klayout.lay as lay

LONG_SIDE = 800
LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: png.py LAYOUT.gds OUT.png")
    gds, png = sys.argv[1], sys.argv[2]
    if not os.path.isfile(gds):
        sys.exit(f"png.py: no layout at {gds}")

    # A file KLayout cannot read raises here, so the exit is non-zero
    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].bbox().empty():
        sys.exit(f"png.py: {gds} holds no single drawn top cell")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()

    box = tops[0].dbbox()
    scale = LONG_SIDE / max(box.width(), box.height())
    width = max(1, round(box.width() * scale))
    height = max(1, round(box.height() * scale))
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    view.save_image(png, width, height)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        sys.exit(f"png.py: nothing written to {png}")


if __name__ == "__main__":
    main()
